# calibration.py ---------------------------------------------------------
# Trim weights and the model's calibration residual
# ------------------------------------------------------------------------
"""Command bench calibration.

The comparator's trim weights are measured on transistors at this corner
(nyala_sar.trim), and their range and steps are printed. With those
weights, the real sar_ctrl calibrates the model over and over, each time with a new
pair of untrimmed offsets, with the comparator noise and trim weights of
this corner. The residual of a mode is the trip left by its stored code,
|offset + trim shift|, with the weights and compression that the model
uses. The figures are the largest residual of each mode in LSB.
"""

import concurrent.futures
import os
import re
import time

import numpy as np

from nyala_sar import blocks, model, trim

# Untrimmed offset sigma (V) of each corner, the larger of two sign-off
# runs of the comparator_offset row (30 mismatch samples each): 2.33, 2.20
# and 2.79 mV before the trim (revision 74801d0), 1.78, 1.71 and 2.03 mV
# with it (revision 673e1b5).
OFFSET_SIGMA_V = {
    "typical": 2.33e-3,
    "slow":    2.20e-3,
    "fast":    2.79e-3,
}

CALIBRATIONS = 10000
RUNS         = 3
OFFSET_SEED  = 3
NOISE_SEED   = 17

SUMMARY = re.compile(r"^(calibrations|shortest_cycles|longest_cycles)\s*=\s*([0-9]+)\s*$", re.M)


# ------------------------------------------------------------------------
# Trim shift and residual
# ------------------------------------------------------------------------

def residual_lsb(offsets, codes, weights):
    """|offset + trim shift| in LSB for arrays of offsets (V) and stored codes."""
    shifts = np.array([trim.shift(weights, code) for code in range(256)])
    return np.abs(np.asarray(offsets) + shifts[np.asarray(codes)]) / model.LSB_V


def corner_sigma():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in OFFSET_SIGMA_V:
        raise model.ModelError(f"no offset sigma for corner {corner!r} (SIGNOFF_CORNER), "
                               f"expected one of {', '.join(OFFSET_SIGMA_V)}")
    return corner, OFFSET_SIGMA_V[corner]


# ------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------

def read_summary(text, expected):
    figures = {}
    for name, value in SUMMARY.findall(text):
        if name in figures:
            raise model.ModelError(f"model_calibration printed {name} twice")
        figures[name] = int(value)
    if len(figures) != 3:
        raise model.ModelError(f"model_calibration did not finish:\n{text[-2000:]}")
    if figures["calibrations"] != expected:
        raise model.ModelError(f"{figures['calibrations']} calibrations run, {expected} given")
    return figures


def run_part(program, folder, part, offsets, write):
    """Calibrate one share of the offsets; return (codes, summary)."""
    params_path = os.path.join(folder, f"calibration_params_{part}.txt")
    offsets_path = os.path.join(folder, f"calibration_offsets_{part}.txt")
    codes_path = os.path.join(folder, f"calibration_codes_{part}.txt")
    write(params_path, NOISE_SEED + part)
    np.savetxt(offsets_path, offsets, fmt="%.12g")
    if os.path.exists(codes_path):
        os.remove(codes_path)

    text = model.run_vvp(program, [f"+model_params={params_path}", f"+offsets={offsets_path}",
                                   f"+codes={codes_path}"], folder)
    with open(os.path.join(folder, f"model_calibration_{part}.log"), "w") as log:
        log.write(text)
    summary = read_summary(text, len(offsets))
    codes = np.loadtxt(codes_path, dtype=int, ndmin=2)
    if codes.shape != (len(offsets), 2) or codes.min() < 0 or codes.max() > 255:
        raise model.ModelError(f"{codes_path}: codes of shape {codes.shape} for {len(offsets)} offsets")
    return codes, summary


def calibrate(folder, offsets, write):
    """Run every calibration, split over RUNS parallel Icarus runs."""
    program = model.compile_bench("model_calibration", folder)
    parts = np.array_split(offsets, RUNS)
    with concurrent.futures.ThreadPoolExecutor(max_workers=RUNS) as pool:
        futures = [pool.submit(run_part, program, folder, part, share, write)
                   for part, share in enumerate(parts)]
        results = [future.result() for future in futures]

    codes = np.concatenate([codes for codes, _ in results])
    lengths = {length for _, summary in results
               for length in (summary["shortest_cycles"], summary["longest_cycles"])}
    if len(lengths) != 1:
        raise model.ModelError(f"calibrations of {sorted(lengths)} cycles, expected one length")
    return codes, lengths.pop()


# ------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------

def main():
    began = time.monotonic()
    folder, netlist, references = model.bench_environment()
    folder = os.path.abspath(folder)
    corner, sigma = corner_sigma()

    noise = blocks.comparator_noise(os.path.join(folder, "noise"))
    trips = {mode: trim.measure(os.path.join(folder, "trim"), mode) for mode in model.TRIM_MODES}
    weights = {mode: trim.mode_weights(trips[mode]) for mode in model.TRIM_MODES}
    for mode in model.TRIM_MODES:
        trim.report(mode, trips[mode], weights[mode])

    array = model.read_array(netlist)
    units = model.draw_units(array, 0.0, np.random.default_rng(0))

    def write(path, seed):
        model.write_params(path, units, units, references,
                           noise_fast=noise["fast"], noise_low_noise=noise["low_noise"],
                           noise_on=True, seed=seed, trim=weights)

    # Columns: fast, low-noise. The mismatch draws sit on the untrimmed trip
    # of this corner's comparator.
    offsets = np.random.default_rng(OFFSET_SEED).normal(0.0, sigma, size=(CALIBRATIONS, 2))
    offsets += [trips[mode][trim.SIGN] for mode in model.TRIM_MODES]
    simulated = time.monotonic()
    codes, cycles = calibrate(folder, offsets, write)
    simulated = time.monotonic() - simulated

    with open(os.path.join(folder, "calibration_results.txt"), "w") as out:
        out.write("# offset_fast_v offset_low_noise_v code_fast code_low_noise\n")
        for (fast, low_noise), (code_fast, code_low_noise) in zip(offsets, codes):
            out.write(f"{fast:.9e} {low_noise:.9e} {code_fast} {code_low_noise}\n")

    print(f"model: {corner} corner, offset sigma {sigma * 1e3:.2f} mV, {CALIBRATIONS} calibrations "
          f"in {RUNS} Icarus runs, {simulated:.0f} s")
    largest = {}
    for column, mode in enumerate(model.TRIM_MODES):
        residuals = residual_lsb(offsets[:, column], codes[:, column], weights[mode])
        largest[mode] = residuals.max()
        reach = trim.shift(weights[mode], 0xFF), trim.shift(weights[mode], 0x7F)
        outside = np.count_nonzero((offsets[:, column] < -reach[0]) | (offsets[:, column] > -reach[1]))
        print(f"model: {mode} mode, noise {noise[mode] * 1e6:.1f} uV rms, step "
              f"{weights[mode]['raise'][0] * 1e3:.4f} mV, residual rms "
              f"{np.sqrt(np.mean(residuals ** 2)):.4f} LSB, 99.9th percentile "
              f"{np.percentile(residuals, 99.9):.4f} LSB, largest {largest[mode]:.4f} LSB, "
              f"{np.count_nonzero(residuals > 0.5)} above 0.5 LSB, {outside} offsets outside the range")

    print(f"fast_residual_lsb = {largest['fast']:.4f}")
    print(f"low_noise_residual_lsb = {largest['low_noise']:.4f}")
    print(f"calibrations = {len(codes)}")
    print(f"calibration_cycles = {cycles}")
    print(f"model: bench took {time.monotonic() - began:.0f} s")


if __name__ == "__main__":
    model.run_command(main, "calibration")
