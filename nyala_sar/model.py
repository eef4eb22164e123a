# model.py ---------------------------------------------------------------
# Parameters and runs of the real-number model
# ------------------------------------------------------------------------
"""Parameters of nyala_sar_model and its Icarus runs.

The unit capacitors come from the array's netlist, one side of which is
the subcircuit sar_cdac; both sides are instances of it. Each unit is drawn
with the kit's cap_cmim area mismatch, a relative sigma of A / sqrt(area)
with A read from the kit's capacitor mismatch library. In an extracted
array the wiring capacitance between the top plate and a group's bottom
plate moves with that group, so it joins the group's weight, undrawn.
"""

import dataclasses
import math
import os
import re
import subprocess
import sys

import numpy as np

from nyala_sar.netlist import NetlistError, read_netlist, spice_number

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IVERILOG = os.environ.get("IVERILOG", "/usr/local/bin/iverilog")
VVP = os.environ.get("VVP", "/usr/local/bin/vvp")

GROUPS = 9
UNITS = 512
LSB_V = 1.6 / 1024

# cap_cmim at the typical corner: 1.5 fF/um2 and 40 aF/um of perimeter.
# Only ratios of these values enter the codes.
AREA_F_PER_UM2 = 1.5e-15
PERIMETER_F_PER_UM = 0.04e-15

MISMATCH_LIBRARY = "libs.tech/ngspice/models/capacitors_mod_mismatch.lib"


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------
# Array netlist
# ------------------------------------------------------------------------

@dataclasses.dataclass
class Array:
    """One side of the array as its netlist draws it.

    units holds {group: [(w_um, l_um), ...]}, group -1 the dummy units,
    whose plates rest at vcm. group_wiring holds {group: F} between the top
    plate and the group's bottom plate, top_wiring {net: F} between the top
    plate and every other net.
    """
    units:        dict
    group_wiring: dict = dataclasses.field(default_factory=dict)
    top_wiring:   dict = dataclasses.field(default_factory=dict)


def read_array(path):
    """Return the Array of subcircuit sar_cdac, schematic or extracted.

    A cap_cmim with both plates on one net is a shorted dummy of the ring
    and carries no charge.
    """
    try:
        cells, capacitors = read_netlist([path])
    except OSError as error:
        raise ModelError(f"cannot read the array netlist: {error}") from error
    except NetlistError as error:
        raise ModelError(f"array netlist: {error}") from error

    instances = cells["sar_cdac"][2] if "sar_cdac" in cells else []
    units = {}
    for name, nodes, cell, params in instances:
        if cell != "cap_cmim":
            continue
        if len(nodes) == 2 and nodes[0] == nodes[1]:
            continue
        if len(nodes) != 2 or nodes[0] != "top":
            raise ModelError(f"array unit {name} not on the top plate")
        if "w" not in params or "l" not in params:
            raise ModelError(f"array unit {name} without w and l")
        if any(key in params for key in ("m", "mult")):
            raise ModelError(f"array unit {name} with a multiplier")
        try:
            size = (spice_number(params["w"]) * 1e6, spice_number(params["l"]) * 1e6)
        except NetlistError as error:
            raise ModelError(f"array unit {name}: {error}") from error
        group = bottom_plate_group(nodes[1])
        if group is None:
            raise ModelError(f"array unit {name} on an unknown bottom plate {nodes[1]!r}")
        units.setdefault(group, []).append(size)
    if not units:
        raise ModelError(f"{path}: no sar_cdac units found")

    array = Array(units)
    for _, first, second, value in capacitors.get("sar_cdac", []):
        if first == second or "top" not in (first, second):
            continue
        other = second if first == "top" else first
        group = bottom_plate_group(other)
        if group is not None and group >= 0:
            array.group_wiring[group] = array.group_wiring.get(group, 0.0) + value
        else:
            array.top_wiring[other] = array.top_wiring.get(other, 0.0) + value
    return array


def bottom_plate_group(net):
    """Return the group whose bottom plate is net, -1 for vcm, None for others."""
    if net == "vcm":
        return -1
    match = re.fullmatch(r"b([0-9]+)", net)
    if match and int(match.group(1)) < GROUPS:
        return int(match.group(1))
    return None


def array_capacitance(array):
    """Return the nominal capacitance (F) of every unit and group wire."""
    units = sum(unit_capacitance(w_um, l_um) for sizes in array.units.values() for w_um, l_um in sizes)
    return units + sum(array.group_wiring.values())


def describe_array(array):
    """Return lines on the array's units and wiring, for a bench's log."""
    counts = ", ".join(f"{'dummy' if group < 0 else f'b{group}'} {len(array.units[group])}"
                       for group in sorted(array.units, reverse=True))
    lines = [f"model: array units {counts}"]
    if not array.group_wiring and not array.top_wiring:
        return lines + ["model: no wiring capacitance on the top plate in the netlist"]

    if array.group_wiring:
        wiring = ", ".join(f"b{group} {array.group_wiring[group] * 1e15:.3f}"
                           for group in sorted(array.group_wiring, reverse=True))
        lines.append(f"model: wiring from the top plate to each group's plate (fF), in its weight: {wiring}")
    total = sum(array.top_wiring.values())
    capacitance = array_capacitance(array)
    largest = sorted(array.top_wiring.items(), key=lambda item: -item[1])[:3]
    nets = "".join(f", {net} {value * 1e15:.2f} fF" for net, value in largest)
    lines.append(f"model: top-plate wiring to other nets {total * 1e15:.2f} fF, "
                 f"{total / capacitance * 100:.2f}% of the array's {capacitance * 1e15:.1f} fF{nets}, "
                 f"left to the top-plate parasitic")
    return lines


def unit_capacitance(w_um, l_um):
    return AREA_F_PER_UM2 * w_um * l_um + PERIMETER_F_PER_UM * 2.0 * (w_um + l_um)


def kit_area_mismatch(pdk_root=None):
    """Return A of the kit's cap_cmim area mismatch, sigma = A / sqrt(area um2)."""
    pdk_root = pdk_root or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    path = os.path.join(pdk_root, MISMATCH_LIBRARY)
    try:
        with open(path) as library:
            text = library.read()
    except OSError as error:
        raise ModelError(f"cannot read the kit's capacitor mismatch library: {error}") from error

    block = re.search(r"\.subckt\s+cap_cmim\b(.*?)\.ends", text, re.S | re.I)
    if not block:
        raise ModelError(f"{path}: no cap_cmim subcircuit")
    match = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", block.group(1))
    if not match:
        raise ModelError(f"{path}: no area mismatch term in cap_cmim")
    return float(match.group(1))


def draw_units(array, area_mismatch, rng):
    """Return [(group, capacitance F)] for one side, each unit drawn.

    Each group's wiring follows its units as one more entry, undrawn, so
    the draws of a seed do not depend on the wiring.
    """
    units = []
    for group in sorted(array.units):
        for w_um, l_um in array.units[group]:
            sigma = area_mismatch / math.sqrt(w_um * l_um) if area_mismatch else 0.0
            units.append((group, unit_capacitance(w_um, l_um) * (1.0 + sigma * rng.standard_normal())))
    for group in sorted(array.group_wiring):
        units.append((group, array.group_wiring[group]))
    return units


def top_plate_parasitic(units, top_step, swing):
    """Return C_par (F) from the top-plate step when every group moves.

    top_step = C_groups swing / (C_array + C_par), where C_groups leaves out
    the dummy and C_array holds it.
    """
    if top_step == 0 or swing == 0 or (top_step > 0) != (swing > 0):
        raise ModelError(f"top step {top_step} V and swing {swing} V do not describe a DAC move")
    moved = sum(value for group, value in units if group >= 0)
    array = sum(value for _, value in units)
    return moved * swing / top_step - array


# ------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------

# Trim magnitude bits of the comparator, trim[6:0]
TRIM_BITS = 7
TRIM_MODES = ("fast", "low_noise")


def write_params(path, units_p, units_n, references, c_par_p=0.0, c_par_n=0.0,
                 pedestal_p=0.0, pedestal_n=0.0, pedestal_slope_p=0.0, pedestal_slope_n=0.0,
                 offset_fast=0.0, offset_low_noise=0.0,
                 noise_fast=0.0, noise_low_noise=0.0, noise_on=False, seed=1, trim=None):
    """Write a parameter file of nyala_sar_model.

    trim, if given, holds for "fast" and "low_noise" a dict of the trim
    weights (V): "raise" and "lower", seven each from bit 0, the trip's rise
    under sign 1 and its fall under sign 0 for each magnitude bit set, and
    "zero", its fall at magnitude 0 under sign 0, and optionally
    "compress_raise" and "compress_lower" (1/V), each sign's compression
    beta of its summed weights x to x / (1 + beta x). Without them the trim
    has no effect.
    """
    vrefp, vrefn, vcm = references
    if trim is not None:
        if sorted(trim) != sorted(TRIM_MODES):
            raise ModelError(f"trim weights for {', '.join(sorted(trim))}, expected fast and low_noise")
        for mode, weights in trim.items():
            if len(weights["raise"]) != TRIM_BITS or len(weights["lower"]) != TRIM_BITS:
                raise ModelError(f"{mode} trim needs {TRIM_BITS} raise and {TRIM_BITS} lower weights")
    with open(path, "w") as out:
        for key, value in (("vrefp", vrefp), ("vrefn", vrefn), ("vcm", vcm),
                           ("c_par_p", c_par_p), ("c_par_n", c_par_n),
                           ("pedestal_p", pedestal_p), ("pedestal_n", pedestal_n),
                           ("pedestal_slope_p", pedestal_slope_p), ("pedestal_slope_n", pedestal_slope_n),
                           ("offset_fast", offset_fast), ("offset_low_noise", offset_low_noise),
                           ("noise_fast", noise_fast), ("noise_low_noise", noise_low_noise),
                           ("noise_on", 1 if noise_on else 0), ("seed", seed),
                           ("units_p", len(units_p)), ("units_n", len(units_n))):
            out.write(f"{key} {value:.12g}\n")
        for side, units in (("p", units_p), ("n", units_n)):
            for group, value in units:
                out.write(f"unit {side} {group} {value:.12g}\n")
        for mode in TRIM_MODES if trim is not None else ():
            for kind in ("raise", "lower"):
                for position, value in enumerate(trim[mode][kind]):
                    out.write(f"trim_{kind}_{mode} {position} {value:.12g}\n")
            out.write(f"trim_zero_{mode} {trim[mode]['zero']:.12g}\n")
            for kind in ("raise", "lower"):
                out.write(f"trim_compress_{kind}_{mode} {trim[mode].get('compress_' + kind, 0.0):.12g}\n")


def references_from_env():
    try:
        return tuple(float(os.environ[f"SIGNOFF_{name}"]) for name in ("VREFP", "VREFN", "VCM"))
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set") from None


# ------------------------------------------------------------------------
# Command benches
# ------------------------------------------------------------------------

def bench_environment():
    """Return the run folder, the cell netlist and the references of a command bench."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise ModelError("SIGNOFF_NETLIST is not set")
    return os.environ.get("SIGNOFF_DIR", "."), netlist, references_from_env()


def run_command(main, name):
    """Run a command bench's main, exiting 1 with its error on failure."""
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


# ------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------

# Bench top and its sources, each bench around the model
BENCH_SOURCES = {
    "model_bench":       ["benches/model_bench.sv", "model/nyala_sar_model.sv", "rtl/sar_ctrl.sv"],
    "model_levels":      ["benches/model_levels.sv", "model/nyala_sar_model.sv"],
    "logic_bench":       ["benches/logic_bench.sv", "model/nyala_sar_model.sv", "rtl/sar_ctrl.sv"],
    "logic_reset":       ["benches/logic_reset.sv", "model/nyala_sar_model.sv", "rtl/sar_ctrl.sv"],
    "model_calibration": ["benches/model_calibration.sv", "model/nyala_sar_model.sv", "rtl/sar_ctrl.sv"],
}


def compile_bench(top, folder):
    output = os.path.join(folder, f"{top}.vvp")
    sources = [os.path.join(ROOT, source) for source in BENCH_SOURCES[top]]
    command = [IVERILOG, "-g2012", "-Wall", "-s", top, "-o", output] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed for {top}:\n{result.stderr}")
    return output


def run_vvp(program, arguments, folder):
    result = subprocess.run([VVP, "-n", program] + arguments, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise ModelError(f"vvp {os.path.basename(program)} failed:\n{text}")
    return text


def convert(folder, params_path, inputs, modes):
    """Run conversions of the model around sar_ctrl; return the codes."""
    if len(inputs) != len(modes):
        raise ModelError("one mode for each input")
    program = compile_bench("model_bench", folder)
    inputs_path = os.path.join(folder, "model_inputs.txt")
    codes_path = os.path.join(folder, "model_codes.txt")
    with open(inputs_path, "w") as out:
        for value, mode in zip(inputs, modes):
            out.write(f"{value:.12g} {1 if mode else 0}\n")
    if os.path.exists(codes_path):
        os.remove(codes_path)
    run_vvp(program, [f"+model_params={params_path}", f"+inputs={inputs_path}", f"+codes={codes_path}"], folder)
    with open(codes_path) as data:
        codes = [int(line) for line in data if line.strip()]
    if len(codes) != len(inputs):
        raise ModelError(f"{len(codes)} codes for {len(inputs)} inputs")
    return np.array(codes)


def transition_levels(folder, prefix, instances):
    """Return an (instances, 1023) array of the model's transition levels (V)."""
    program = compile_bench("model_levels", folder)
    levels_path = os.path.join(folder, "model_levels.txt")
    run_vvp(program, [f"+instances={instances}", f"+params={prefix}", f"+levels={levels_path}"], folder)
    levels = np.loadtxt(levels_path, ndmin=2)
    if levels.shape != (instances, 1023):
        raise ModelError(f"levels of shape {levels.shape}, expected ({instances}, 1023)")
    return levels


# ------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------

def linearity(levels):
    """Return (DNL, INL) in LSB from the 1023 transition levels of one transfer.

    The LSB is the end-point one, (T[1023] - T[1]) / 1022. DNL of code k is
    the width of code k (codes 1 to 1022) over that LSB, minus 1. INL of the
    transition to code k is its distance from the end-point line.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (1023,) or not np.isfinite(levels).all():
        raise ModelError("a transfer needs 1023 finite transition levels")
    lsb = (levels[-1] - levels[0]) / 1022.0
    if not lsb > 0:
        raise ModelError("the transition levels do not rise")
    dnl = np.diff(levels) / lsb - 1.0
    inl = (levels - levels[0]) / lsb - np.arange(1023)
    return dnl, inl


def nominal_linearity(folder, array, references):
    """Return (DNL, INL) in LSB of the array as read, with no mismatch.

    Both sides hold the units at their nominal value and the group wiring,
    in one instance of the same transition-level run as the drawn ones.
    """
    os.makedirs(folder, exist_ok=True)
    units = draw_units(array, 0.0, np.random.default_rng(0))
    prefix = os.path.join(folder, "nominal")
    write_params(f"{prefix}_0.txt", units, units, references)
    return linearity(transition_levels(folder, prefix, 1)[0])
