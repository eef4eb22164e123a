# test_noise.py ----------------------------------------------------------
# Tests of the windowed comparator noise integral
# ------------------------------------------------------------------------

import math

import numpy as np
import pytest

from nyala_sar import noise

BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def resistor_spectrum(ohms, stop=100e9):
    frequency = np.geomspace(1e3, stop, int(round(math.log10(stop / 1e3))) * 20 + 1)
    return frequency, np.full_like(frequency, 4 * BOLTZMANN * KELVIN * ohms)


def write_spectrum(path, frequency, psd, header=True):
    lines = [" frequency         inoise_spectrum"] if header else []
    lines += [f" {f:.12e}  {math.sqrt(s):.12e}" for f, s in zip(frequency, psd)]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------
# White floor: 4kTR / (2T)
# ------------------------------------------------------------------------

@pytest.mark.parametrize("window", [1e-9, 5e-9])
def test_resistor_over_window(window):
    ohms = 10e3
    frequency, psd = resistor_spectrum(ohms, stop=1e14)
    variance = noise.weighted_variance(frequency, psd, window, 1e3, frequency[-1])
    expected = 4 * BOLTZMANN * KELVIN * ohms / (2 * window)
    assert variance == pytest.approx(expected, rel=2e-3)


def test_resistor_cut_at_100_ghz():
    # 1/(2T) less the tail above f_max, 1/(2 pi^2 T^2 f_max), and below 1 kHz
    ohms, window, stop = 2e3, 5e-9, 100e9
    frequency, psd = resistor_spectrum(ohms, stop)
    variance = noise.weighted_variance(frequency, psd, window, 1e3, stop)
    floor = 4 * BOLTZMANN * KELVIN * ohms
    expected = floor * (1 / (2 * window) - 1 / (2 * math.pi ** 2 * window ** 2 * stop) - 1e3)
    assert variance == pytest.approx(expected, rel=1e-3)


def test_longer_window_lowers_noise():
    frequency, psd = resistor_spectrum(1e3, stop=1e14)
    _, short = noise.split_noise(frequency, psd, 1e-9, 1e3)
    _, long = noise.split_noise(frequency, psd, 4e-9, 1e3)
    assert short / long == pytest.approx(2.0, rel=5e-3)


# ------------------------------------------------------------------------
# Drift below the conversion rate
# ------------------------------------------------------------------------

def test_flicker_drift_split():
    # K/f from 1 kHz to the rate: K ln(rate / 1 kHz), sinc^2 near 1 there
    corner = 1e-15
    frequency = np.geomspace(1e3, 100e9, 161)
    psd = corner / frequency
    rate, window = 500e3, 5e-9
    drift, rest = noise.split_noise(frequency, psd, window, rate)
    assert drift ** 2 == pytest.approx(corner * math.log(rate / 1e3), rel=1e-3)

    # the rest is the part above the rate alone
    total = noise.weighted_variance(frequency, psd, window, 1e3, frequency[-1])
    assert rest ** 2 == pytest.approx(total - drift ** 2, rel=1e-6)
    assert rest ** 2 < corner * math.log(1 / (rate * window))


def test_drift_follows_rate():
    frequency = np.geomspace(1e3, 100e9, 161)
    psd = 1e-15 / frequency
    fast, _ = noise.split_noise(frequency, psd, 1e-9, 2e6)
    slow, _ = noise.split_noise(frequency, psd, 1e-9, 500e3)
    assert fast ** 2 / slow ** 2 == pytest.approx(math.log(2000) / math.log(500), rel=1e-3)


# ------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------

def test_spectrum_round_trip(tmp_path):
    frequency, psd = resistor_spectrum(1e3)
    write_spectrum(tmp_path / "s.txt", frequency, psd)
    read_f, read_s = noise.read_spectrum(tmp_path / "s.txt")
    assert np.allclose(read_f, frequency)
    # the file holds V/sqrt(Hz), the reader returns V^2/Hz
    assert np.allclose(read_s, psd, rtol=1e-9)


@pytest.mark.parametrize("text", [
    "",
    " frequency inoise_spectrum\n",
    "1e3 1e-9\n2e3 oops\n",
    "1e3 1e-9 5\n" * 30,
    "".join(f"{1e3 * (30 - n)} 1e-9\n" for n in range(30)),
    "".join(f"{1e3 * (n + 1)} nan\n" for n in range(30)),
    "".join(f"{1e3 * (n + 1)} -1e-9\n" for n in range(30)),
])
def test_garbled_spectrum_raises(tmp_path, text):
    (tmp_path / "s.txt").write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "s.txt")


def test_missing_spectrum_raises(tmp_path):
    with pytest.raises(OSError):
        noise.read_spectrum(tmp_path / "absent.txt")


def test_short_spectrum_raises():
    frequency, psd = resistor_spectrum(1e3, stop=1e9)
    with pytest.raises(noise.NoiseError):
        noise.split_noise(frequency, psd, 1e-9, 2e6)


def test_windows(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("note\nwindow low_noise 5.0e-09 0.71 0.70\nwindow fast 1.2e-09 0.80 0.81\n")
    windows = noise.read_windows(log)
    assert windows["fast"] == (1.2e-9, 0.80, 0.81)
    assert windows["low_noise"] == (5.0e-9, 0.71, 0.70)


@pytest.mark.parametrize("text", [
    "",
    "window fast 1.2e-09 0.8 0.8\n",
    "window fast 1.2e-09 0.8 0.8\nwindow low_noise oops 0.7 0.7\n",
    "window fast 1.2e-09 0.8 0.8\nwindow low_noise -5e-09 0.7 0.7\n",
    "window fast 1.2e-09 0.8 0.8\nwindow fast 1.2e-09 0.8 0.8\nwindow low_noise 5e-09 0.7 0.7\n",
    "window fast 1.2e-09 0.8\nwindow low_noise 5e-09 0.7 0.7\n",
])
def test_garbled_windows_raise(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_windows(tmp_path / "run.log")


def run_main(folder, capsys, fast_window, low_noise_window):
    (folder / "run.log").write_text(f"window fast {fast_window} 0.8 0.8\n"
                                    f"window low_noise {low_noise_window} 0.7 0.7\n")
    frequency, psd = resistor_spectrum(10e3)
    write_spectrum(folder / "fast_inoise.txt", frequency, psd)
    write_spectrum(folder / "low_noise_inoise.txt", frequency, psd)
    noise.main(["noise", str(folder)])
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_main_prints_figures(tmp_path, capsys):
    figures = run_main(tmp_path, capsys, 1e-9, 4e-9)
    white = 4 * BOLTZMANN * KELVIN * 10e3

    # white floor from the conversion rate to 100 GHz
    def expected(window, rate):
        return math.sqrt(white * (1 / (2 * window) - 1 / (2 * math.pi ** 2 * window ** 2 * 100e9) - rate)) * 1e6

    fast_band, low_noise_band = expected(1e-9, 2e6), expected(4e-9, 500e3)
    fast_drift = math.sqrt(white * (2e6 - 1e3)) * 1e6
    low_noise_drift = math.sqrt(white * (500e3 - 1e3)) * 1e6
    assert float(figures["fast_band_uv"]) == pytest.approx(fast_band, rel=1e-3)
    assert float(figures["low_noise_band_uv"]) == pytest.approx(low_noise_band, rel=1e-3)
    assert float(figures["fast_drift_uv"]) == pytest.approx(fast_drift, rel=1e-3)
    assert float(figures["low_noise_drift_uv"]) == pytest.approx(low_noise_drift, rel=1e-3)

    # totals from 1 kHz up, and their ratio
    fast_total = math.hypot(fast_band, fast_drift)
    low_noise_total = math.hypot(low_noise_band, low_noise_drift)
    assert float(figures["fast_uv"]) == pytest.approx(fast_total, rel=1e-3)
    assert float(figures["low_noise_uv"]) == pytest.approx(low_noise_total, rel=1e-3)
    assert float(figures["noise_ratio"]) == pytest.approx(low_noise_total / fast_total, rel=1e-3)
    assert float(figures["noise_ratio"]) == pytest.approx(0.5, rel=0.01)
    assert float(figures["fast_window_ns"]) == pytest.approx(1.0)
    assert float(figures["window_ratio"]) == pytest.approx(4.0)


def test_ratio_follows_the_modes(tmp_path, capsys):
    figures = run_main(tmp_path, capsys, 4e-9, 1e-9)
    assert float(figures["noise_ratio"]) == pytest.approx(2.0, rel=0.01)
    assert float(figures["window_ratio"]) == pytest.approx(0.25)


def test_main_without_spectrum_fails(tmp_path):
    (tmp_path / "run.log").write_text("window fast 1e-09 0.8 0.8\nwindow low_noise 4e-09 0.7 0.7\n")
    with pytest.raises(OSError):
        noise.main(["noise", str(tmp_path)])
