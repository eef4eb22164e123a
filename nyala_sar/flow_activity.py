# flow_activity.py -------------------------------------------------------
# Switching activity of the routed sar_ctrl in Icarus
# ------------------------------------------------------------------------
"""Runs benches/logic_activity.sv on the routed netlist with the kit's
cell models, once in fast mode and once in low-noise mode, and leaves a
VCD of the design instance for each in the run folder.

Decisions come from the ideal model (the array of $SIGNOFF_NETLIST, as in
logic_bench), and each conversion takes a seeded random code.

    python3 -m nyala_sar.flow_activity NETLIST_V FOLDER
"""

import os
import subprocess
import sys

from nyala_sar import logic, model

SEED = 1

# Mode, conversions in the window, clock period (ns)
MODES = (("fast", 20, 31.25), ("low_noise", 10, 125.0))
CYCLES = 16

SUMMARY = ("period_ps", "window_cycles", "conversions", "wrong_codes", "unknown_edges")
SHOWN_LINES = 20


class ActivityError(ValueError):
    pass


def kit_models():
    folder = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    paths = [os.path.join(folder, name) for name in ("sg13g2_udp.v", "sg13g2_stdcell.v")]
    for path in paths:
        if not os.path.isfile(path):
            raise ActivityError(f"no cell model {path}")
    return paths


def vcd_path(folder, mode):
    return os.path.join(folder, f"activity_{mode}.vcd")


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

def compile_netlist(netlist, folder):
    program = os.path.join(folder, "logic_activity.vvp")
    sources = [os.path.join(model.ROOT, "benches", "logic_activity.sv"),
               os.path.join(model.ROOT, "model", "nyala_sar_model.sv"),
               netlist] + kit_models()
    result = subprocess.run([model.IVERILOG, "-g2012", "-s", "logic_activity", "-o", program] + sources,
                            capture_output=True, text=True)
    with open(os.path.join(folder, "logic_activity_compile.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-SHOWN_LINES:])
        raise ActivityError(f"iverilog failed on {netlist}:\n{tail}")
    return program


def check_summary(text, mode, conversions, period_ns):
    """Return the bench's summary, which must describe a clean window."""
    try:
        figures = logic.parse_summary(text, SUMMARY)
    except logic.LogicError as error:
        raise ActivityError(f"{mode}: {error}") from None
    if figures["period_ps"] != round(period_ns * 1000):
        raise ActivityError(f"{mode}: clock of {figures['period_ps']} ps, expected {period_ns} ns")
    if figures["window_cycles"] != conversions * CYCLES:
        raise ActivityError(f"{mode}: window of {figures['window_cycles']} cycles, "
                            f"expected {conversions * CYCLES}")
    if figures["conversions"] != conversions:
        raise ActivityError(f"{mode}: {figures['conversions']} conversions in the window, "
                            f"expected {conversions}")
    if figures["wrong_codes"] or figures["unknown_edges"]:
        raise ActivityError(f"{mode}: {figures['wrong_codes']} wrong codes and "
                            f"{figures['unknown_edges']} cycles with unknown outputs")
    return figures


def simulate(program, params, folder, mode, conversions, period_ns):
    vcd = vcd_path(folder, mode)
    if os.path.exists(vcd):
        os.remove(vcd)
    result = subprocess.run([model.VVP, "-n", program, f"+model_params={params}", f"+mode={mode}",
                             f"+conversions={conversions}", f"+seed={SEED}", f"+vcd={vcd}"],
                            cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, f"activity_{mode}.log"), "w") as log:
        log.write(text)
    if result.returncode != 0 or "FATAL" in text:
        tail = "\n".join(text.splitlines()[-SHOWN_LINES:])
        raise ActivityError(f"vvp logic_activity ({mode}) failed with exit code {result.returncode}:\n{tail}")
    check_summary(text, mode, conversions, period_ns)
    if not os.path.isfile(vcd):
        raise ActivityError(f"{mode}: no VCD written")
    return vcd


def run(netlist_v, folder, cells, references):
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    params = logic.write_ideal_params(folder, cells, references)
    program = compile_netlist(os.path.abspath(netlist_v), folder)
    return [(mode, conversions, period_ns, simulate(program, params, folder, mode, conversions, period_ns))
            for mode, conversions, period_ns in MODES]


def main(argv):
    if len(argv) != 3:
        raise ActivityError("usage: python3 -m nyala_sar.flow_activity NETLIST_V FOLDER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not cells:
        raise ActivityError("SIGNOFF_NETLIST must name the cells' netlist")
    for mode, conversions, period_ns, vcd in run(argv[1], argv[2], cells, model.references_from_env()):
        print(f"flow_activity: {mode}, {conversions} conversions in {conversions * CYCLES} cycles "
              f"of {period_ns} ns, {vcd}")


if __name__ == "__main__":
    model.run_command(lambda: main(sys.argv), "flow_activity")
