# model_agreement.py -----------------------------------------------------
# Model codes against the transistor converter's codes
# ------------------------------------------------------------------------
"""Command bench model_agreement.

The eight inputs of the conversion rows go through the whole converter on
transistors (benches/convert_fast.sp, the comparator extracted) and through
the model at the same corner, noise off. The model takes the top-plate
gain and the sampling pedestal, with its change over the input range, from
the front-end block run (the gain over the path of a conversion near the
end of the range), and the trip
point of the mismatch-free comparator from its bisection, both at this
corner. Its units are the array's netlist values without mismatch, as in
the transistor run, each group with its wiring to the top plate when the
array is extracted. The top plate's wiring to other nets is left to the
parasitic from the front-end run, which holds it already.
"""

import os

import numpy as np

from nyala_sar import blocks, convert, model, spice_run


def main():
    folder, netlist, references = model.bench_environment()

    # Transistors
    converter = os.path.join(folder, "converter")
    spice_run.run_deck(os.path.join(model.ROOT, "benches/convert_fast.sp"), converter)
    inputs, transistor_codes, _ = convert.read_records(os.path.join(converter, "convert_fast.log"))

    # Block runs for the model's parameters
    front = blocks.frontend(os.path.join(folder, "frontend"))
    offset = blocks.comparator_offset(os.path.join(folder, "offset_fast"), lownoise=False)

    array = model.read_array(netlist)
    rng = np.random.default_rng(0)
    units_p = model.draw_units(array, 0.0, rng)
    units_n = model.draw_units(array, 0.0, rng)
    c_par_p = model.top_plate_parasitic(units_p, front["top_step_p"], front["swing_p"])
    c_par_n = model.top_plate_parasitic(units_n, front["top_step_n"], front["swing_n"])

    params_path = os.path.join(folder, "model_params.txt")
    model.write_params(params_path, units_p, units_n, references,
                       c_par_p=c_par_p, c_par_n=c_par_n,
                       pedestal_p=front["pedestal_p"], pedestal_n=front["pedestal_n"],
                       pedestal_slope_p=front["pedestal_slope_p"], pedestal_slope_n=front["pedestal_slope_n"],
                       offset_fast=offset, offset_low_noise=offset)
    model_codes = model.convert(folder, params_path, np.array(inputs), [False] * len(inputs))

    for line in model.describe_array(array):
        print(line)
    print(f"model: top-plate parasitic {c_par_p * 1e15:.1f} fF and {c_par_n * 1e15:.1f} fF, "
          f"pedestal {front['pedestal_p'] * 1e3:+.3f} mV and {front['pedestal_n'] * 1e3:+.3f} mV "
          f"at vcm, changing by {front['pedestal_slope_p'] * 1e3:+.2f} mV/V and "
          f"{front['pedestal_slope_n'] * 1e3:+.2f} mV/V, "
          f"trip point {offset * 1e3:+.3f} mV")
    differences = []
    for vin, transistor, modelled in zip(inputs, transistor_codes, model_codes):
        differences.append(int(modelled) - int(transistor))
        print(f"input {vin * 1e3:+9.3f} mV: transistors {transistor:4d}, model {int(modelled):4d}")
    print(f"code_error_lsb = {max(abs(d) for d in differences)}")
    print(f"top_parasitic_p_ff = {c_par_p * 1e15:.2f}")
    print(f"top_parasitic_n_ff = {c_par_n * 1e15:.2f}")


if __name__ == "__main__":
    model.run_command(main, "model_agreement")
