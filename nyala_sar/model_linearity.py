# model_linearity.py -----------------------------------------------------
# Model DNL and INL over capacitor-mismatch instances
# ------------------------------------------------------------------------
"""Command bench model_linearity.

Reads the array's units from $SIGNOFF_NETLIST, draws INSTANCES mismatch
instances from the kit's cap_cmim matching with fixed seeds, and finds each
instance's transition levels from the model's own weights, noise off. The
top-plate parasitic, pedestal and offset shift or scale every level alike,
so they are left at zero here and DNL and INL are in end-point LSB. The
corner scales every unit alike too, so the bench runs at no corner.
The wiring between the top plate and each group's bottom plate, read from
an extracted array, is part of that group's weight and is not drawn. The
array as read, with no mismatch, gives the nominal DNL and INL.
"""

import os

import numpy as np

from nyala_sar import model

INSTANCES = 200
FIRST_SEED = 1000


def main():
    folder, netlist, references = model.bench_environment()

    array = model.read_array(netlist)
    area_mismatch = model.kit_area_mismatch()

    prefix = os.path.join(folder, "instance")
    for index in range(INSTANCES):
        rng = np.random.default_rng(FIRST_SEED + index)
        units_p = model.draw_units(array, area_mismatch, rng)
        units_n = model.draw_units(array, area_mismatch, rng)
        model.write_params(f"{prefix}_{index}.txt", units_p, units_n, references)

    levels = model.transition_levels(folder, prefix, INSTANCES)
    dnl_worst, inl_worst = [], []
    for row in levels:
        dnl, inl = model.linearity(row)
        dnl_worst.append(np.max(np.abs(dnl)))
        inl_worst.append(np.max(np.abs(inl)))
    dnl_worst = np.array(dnl_worst)
    inl_worst = np.array(inl_worst)

    # The instance with the worst DNL, for the datasheet's plot
    worst = int(np.argmax(dnl_worst))
    dnl, inl = model.linearity(levels[worst])
    with open(os.path.join(folder, "worst_instance.txt"), "w") as out:
        out.write(f"# instance {worst}, seed {FIRST_SEED + worst}: code, DNL (LSB), INL (LSB)\n")
        for code in range(1, 1023):
            out.write(f"{code} {dnl[code - 1]:.5f} {inl[code]:.5f}\n")

    dnl_nominal, inl_nominal = model.nominal_linearity(os.path.join(folder, "nominal"), array, references)

    for line in model.describe_array(array):
        print(line)
    print(f"model: {INSTANCES} instances, unit sigma {area_mismatch * 100:.2f}% / sqrt(area um2), "
          f"seeds {FIRST_SEED} to {FIRST_SEED + INSTANCES - 1}")
    print(f"model: worst instance {worst}, median worst |DNL| {np.median(dnl_worst):.4f} LSB")
    print(f"dnl_worst_lsb = {dnl_worst.max():.4f}")
    print(f"inl_worst_lsb = {inl_worst.max():.4f}")
    print(f"dnl_nominal_lsb = {np.max(np.abs(dnl_nominal)):.4f}")
    print(f"inl_nominal_lsb = {np.max(np.abs(inl_nominal)):.4f}")
    print(f"instances = {INSTANCES}")


if __name__ == "__main__":
    model.run_command(main, "model_linearity")
