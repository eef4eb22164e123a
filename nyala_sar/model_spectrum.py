# model_spectrum.py ------------------------------------------------------
# Model spectra of a near-full-scale sine in both modes
# ------------------------------------------------------------------------
"""Command bench model_spectrum.

The comparator's noise in each mode comes from its .noise run at this
corner. The array is one mismatch instance drawn from the kit's cap_cmim
matching. Offset, pedestal and top-plate gain shift or scale the whole
record, so they are left out here.
"""

import os

import numpy as np

from nyala_sar import blocks, model, spectrum

SAMPLES = 4096
WANTED_CYCLES = 127
AMPLITUDE_DBFS = -0.5
SEED = 1000
NOISE_SEED = 7


def record(folder, params_path, low_noise, cycles):
    full_scale = 0.8
    amplitude = full_scale * 10 ** (AMPLITUDE_DBFS / 20.0)
    index = np.arange(SAMPLES)
    inputs = amplitude * np.sin(2 * np.pi * cycles * index / SAMPLES + 0.3)
    return model.convert(folder, params_path, inputs, [low_noise] * SAMPLES)


def main():
    folder, netlist, references = model.bench_environment()

    noise = blocks.comparator_noise(os.path.join(folder, "noise"))
    array = model.read_array(netlist)
    area_mismatch = model.kit_area_mismatch()
    rng = np.random.default_rng(SEED)
    units_p = model.draw_units(array, area_mismatch, rng)
    units_n = model.draw_units(array, area_mismatch, rng)
    params_path = os.path.join(folder, "model_params.txt")
    model.write_params(params_path, units_p, units_n, references,
                       noise_fast=noise["fast"], noise_low_noise=noise["low_noise"],
                       noise_on=True, seed=NOISE_SEED)

    cycles = spectrum.coherent_bin(SAMPLES, WANTED_CYCLES)
    print(f"model: {SAMPLES} conversions, tone in bin {cycles}, {AMPLITUDE_DBFS} dBFS, "
          f"mismatch seed {SEED}, noise seed {NOISE_SEED}")
    for mode, low_noise in (("low_noise", True), ("fast", False)):
        codes = record(folder, params_path, low_noise, cycles)
        figures = spectrum.analyse(codes, cycles)
        np.savetxt(os.path.join(folder, f"{mode}_codes.txt"), codes, fmt="%d")
        print(f"model: {mode} mode, comparator noise {noise[mode] * 1e6:.1f} uV rms")
        print(f"enob_{mode} = {figures['enob']:.3f}")
        print(f"sndr_{mode}_db = {figures['sndr_db']:.2f}")
        print(f"sfdr_{mode}_db = {figures['sfdr_db']:.2f}")


if __name__ == "__main__":
    model.run_command(main, "model_spectrum")
