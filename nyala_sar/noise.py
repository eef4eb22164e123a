# noise.py ---------------------------------------------------------------
# Comparator noise from .noise spectra over the window
# ------------------------------------------------------------------------

import math
import os
import re
import sys

import numpy as np

# Modes: spectrum file, conversion rate (Hz)
MODES = {
    "fast":      ("fast_inoise.txt",      2.0e6),
    "low_noise": ("low_noise_inoise.txt", 500.0e3),
}

START_HZ = 1.0e3

# Above this many periods of 1/T the sinc^2 weight is replaced by its
# average 1/(2 (pi f T)^2), which keeps the grid small for long windows.
EXACT_PERIODS = 100
POINTS_PER_PERIOD = 64
POINTS_PER_DECADE = 400

# The spectrum must reach this many multiples of 1/T, so the cut tail
# stays under 1% of a white floor.
REACH_PERIODS = 20

WINDOW = re.compile(r"^window\s+(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class NoiseError(ValueError):
    pass


# ------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------

def read_spectrum(path):
    """Return (frequency Hz, PSD V^2/Hz) from a wrdata file of inoise_spectrum."""
    rows = []
    with open(path) as data:
        for number, line in enumerate(data, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                # wr_vecnames puts the vector names on the first line
                if number == 1 and not rows:
                    continue
                raise NoiseError(f"{path}: line {number} is not numeric: {line.strip()!r}") from None
            if len(values) != 2:
                raise NoiseError(f"{path}: line {number} has {len(values)} columns, expected 2")
            rows.append(values)

    if len(rows) < 20:
        raise NoiseError(f"{path}: {len(rows)} points, expected a swept spectrum")
    table = np.array(rows)
    frequency, density = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: holds nan or inf")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{path}: frequencies are not positive and rising")
    if np.any(density <= 0):
        raise NoiseError(f"{path}: spectral density is not positive")
    # ngspice writes the density in V/sqrt(Hz)
    return frequency, density ** 2


def read_windows(path):
    """Return {mode: (window s, di_p V, di_n V)} from the deck's 'window' lines."""
    found = {}
    with open(path, errors="replace") as log:
        for line in log:
            if not line.startswith("window"):
                continue
            match = WINDOW.match(line.strip())
            if not match:
                raise NoiseError(f"{path}: unreadable window line: {line.strip()!r}")
            mode = match[1]
            if mode not in MODES:
                raise NoiseError(f"{path}: unknown mode {mode!r}")
            if mode in found:
                raise NoiseError(f"{path}: mode {mode} has two window lines")
            try:
                window, di_p, di_n = (float(word) for word in match.groups()[1:])
            except ValueError:
                raise NoiseError(f"{path}: unreadable window line: {line.strip()!r}") from None
            if not (math.isfinite(window) and window > 0):
                raise NoiseError(f"{path}: mode {mode} window {window} s is not positive")
            if not (math.isfinite(di_p) and math.isfinite(di_n)):
                raise NoiseError(f"{path}: mode {mode} holds no integration-node voltage")
            found[mode] = (window, di_p, di_n)

    missing = [mode for mode in MODES if mode not in found]
    if missing:
        raise NoiseError(f"{path}: no window line for {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------
# Weighted integral
# ------------------------------------------------------------------------

def _trapezoid(x, y):
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


def _log_grid(start, stop):
    count = max(2, int(math.ceil(math.log10(stop / start) * POINTS_PER_DECADE)) + 1)
    return np.geomspace(start, stop, count)


def weighted_variance(frequency, psd, window, start, stop):
    """Integral of psd * sinc^2(pi f window) over [start, stop], in V^2.

    The PSD is one-sided and is interpolated linearly in log-log between
    its samples.
    """
    if not window > 0:
        raise NoiseError(f"window {window} s is not positive")
    if stop <= start:
        return 0.0
    low, high = frequency[0], frequency[-1]
    if start < low * (1 - 1e-9) or stop > high * (1 + 1e-9):
        raise NoiseError(f"spectrum {low:.3g}..{high:.3g} Hz does not cover {start:.3g}..{stop:.3g} Hz")
    start, stop = max(start, low), min(stop, high)
    log_f, log_s = np.log(frequency), np.log(psd)

    def density(f):
        return np.exp(np.interp(np.log(f), log_f, log_s))

    total = 0.0

    # exact weight, log grid joined with a fine linear grid
    edge = min(stop, max(start, EXACT_PERIODS / window))
    if edge > start:
        step = 1 / (POINTS_PER_PERIOD * window)
        linear = np.arange(math.ceil(start / step), math.floor(edge / step) + 1) * step
        grid = np.unique(np.concatenate([_log_grid(start, edge), linear[(linear > start) & (linear < edge)]]))
        total += _trapezoid(grid, density(grid) * np.sinc(grid * window) ** 2)

    # averaged weight
    if stop > edge:
        grid = _log_grid(edge, stop)
        total += _trapezoid(grid, density(grid) / (2 * (math.pi * grid * window) ** 2))

    return total


def split_noise(frequency, psd, window, rate):
    """Return (drift V rms below the conversion rate, noise V rms from it up)."""
    if frequency[-1] < REACH_PERIODS / window:
        raise NoiseError(f"spectrum ends at {frequency[-1]:.3g} Hz, below {REACH_PERIODS}/T = "
                         f"{REACH_PERIODS / window:.3g} Hz")
    drift = weighted_variance(frequency, psd, window, START_HZ, rate)
    noise = weighted_variance(frequency, psd, window, rate, frequency[-1])
    return math.sqrt(drift), math.sqrt(noise)


# ------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------

def mode_figures(log_path, folder):
    """{mode: (window s, di_p V, di_n V, drift V, band V, total V)} of one run.

    The total is the root-sum-square of drift and band, from 1 kHz up.
    """
    windows = read_windows(log_path)
    figures = {}
    for mode, (name, rate) in MODES.items():
        frequency, psd = read_spectrum(os.path.join(folder, name))
        window, di_p, di_n = windows[mode]
        drift, band = split_noise(frequency, psd, window, rate)
        figures[mode] = (window, di_p, di_n, drift, band, math.hypot(drift, band))
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise NoiseError("give the run folder, or set SIGNOFF_DIR")
    figures = mode_figures(os.path.join(folder, "run.log"), folder)

    for mode, (name, rate) in MODES.items():
        window, di_p, di_n, drift, band, total = figures[mode]
        print(f"{mode}: window {window * 1e9:.3f} ns, mid-window di_p {di_p:.4f} V and di_n {di_n:.4f} V, "
              f"drift from 1 kHz to {rate / 1e3:g} kHz, band from {rate / 1e3:g} kHz up, total from 1 kHz up")
        print(f"{mode}_window_ns = {window * 1e9:.4f}")
        print(f"{mode}_di_v = {(di_p + di_n) / 2:.4f}")
        print(f"{mode}_drift_uv = {drift * 1e6:.2f}")
        print(f"{mode}_band_uv = {band * 1e6:.2f}")
        print(f"{mode}_uv = {total * 1e6:.2f}")

    print(f"noise_ratio = {figures['low_noise'][5] / figures['fast'][5]:.4f}")
    print(f"window_ratio = {figures['low_noise'][0] / figures['fast'][0]:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
