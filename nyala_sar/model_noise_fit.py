# model_noise_fit.py -----------------------------------------------------
# CDF fit of the model's noisy decisions in both modes
# ------------------------------------------------------------------------
"""Command bench model_noise_fit.

The comparator's offset and noise in each mode come from its block runs
at this corner and are given to the model. Conversions at inputs around
the trip point record the first decision (bit 9), which compares the
sampled input alone, and the binomial fit of a Gaussian CDF must give
back the offset (V50) and the noise (width) that the model was given.
"""

import os

import numpy as np

from nyala_sar import blocks, cdf_fit, model

# Over 200 binomial draws of this design the fitted width had a relative
# standard error of 0.8% and a worst error of 2.4%, well inside the 5% rows.
LEVELS     = 25
SPAN_SIGMA = 2.5
TRIALS     = 1600
NOISE_SEED = 11


def main():
    folder, netlist, references = model.bench_environment()

    noise = blocks.comparator_noise(os.path.join(folder, "noise"))
    offset = {
        "fast":      blocks.comparator_offset(os.path.join(folder, "offset_fast"), lownoise=False),
        "low_noise": blocks.comparator_offset(os.path.join(folder, "offset_low_noise"), lownoise=True),
    }

    array = model.read_array(netlist)
    rng = np.random.default_rng(0)
    units_p = model.draw_units(array, 0.0, rng)
    units_n = model.draw_units(array, 0.0, rng)

    # Each mode draws its own noise sequence
    for mode, low_noise, seed in (("fast", False, NOISE_SEED), ("low_noise", True, NOISE_SEED + 1)):
        params_path = os.path.join(folder, f"{mode}_params.txt")
        model.write_params(params_path, units_p, units_n, references,
                           offset_fast=offset["fast"], offset_low_noise=offset["low_noise"],
                           noise_fast=noise["fast"], noise_low_noise=noise["low_noise"],
                           noise_on=True, seed=seed)

        sigma = noise[mode]
        levels = offset[mode] + sigma * np.linspace(-SPAN_SIGMA, SPAN_SIGMA, LEVELS)
        inputs = np.repeat(levels, TRIALS)
        codes = model.convert(folder, params_path, inputs, [low_noise] * inputs.size)
        ones = (codes >= 512).reshape(LEVELS, TRIALS).sum(axis=1)
        with open(os.path.join(folder, f"{mode}_counts.txt"), "w") as out:
            for level, count in zip(levels, ones):
                out.write(f"{level:.9e} {count} {TRIALS}\n")

        v50, width = cdf_fit.fit(levels, ones, [TRIALS] * LEVELS)
        print(f"model: {mode} mode given offset {offset[mode] * 1e6:+.2f} uV and noise "
              f"{sigma * 1e6:.2f} uV rms, fitted V50 {v50 * 1e6:+.2f} uV and width {width * 1e6:.2f} uV")
        print(f"{mode}_width_uv = {width * 1e6:.3f}")
        print(f"{mode}_v50_uv = {v50 * 1e6:.3f}")
        print(f"{mode}_width_error = {abs(width / sigma - 1.0):.4f}")
        print(f"{mode}_v50_error = {abs(v50 - offset[mode]) / sigma:.4f}")


if __name__ == "__main__":
    model.run_command(main, "model_noise_fit")
