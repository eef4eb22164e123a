# logic.py ---------------------------------------------------------------
# Logic bench and reset test of sar_ctrl in Icarus
# ------------------------------------------------------------------------
"""Command benches logic_bench and logic_reset.

Both run rtl/sar_ctrl.sv around nyala_sar_model with the ideal array: the
units of sar_cdac from $SIGNOFF_NETLIST and, when it is extracted, each
group's wiring to the top plate, with no mismatch, parasitic, pedestal,
offset or noise, so every code sits at its centre, off only by the
wiring's small nominal INL. The comparator trim is ideal and binary, with
a step of TRIM_STEP_V in each mode. logic_bench sets its own comparator
offsets for the calibrations it runs.
"""

import os
import re
import subprocess
import sys

import numpy as np

from nyala_sar import model

SEED = 1
SHOWN_LINES = 20

# Ideal trim step per mode (V), the zero step of sign 0 included
TRIM_STEP_V = {"fast": 0.2e-3, "low_noise": 0.1e-3}

# Top, bench source, figures printed, and the summary lines the run must end with
TESTS = {
    "bench": ("logic_bench", "benches/logic_bench.sv",
              ("failures", "checks"), ("conversions", "calibrations", "failures", "checks")),
    "reset": ("logic_reset", "benches/logic_reset.sv",
              ("unknown_outputs", "output_bits"),
              ("conversions", "calibrations", "output_bits", "unknown_outputs")),
}

SUMMARY = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$")
FINDING = re.compile(r"^(fail|unknown) at ")


class LogicError(ValueError):
    pass


# ------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------

def parse_summary(text, names):
    """Return {name: count} from the `name = N` lines of a bench's output.

    Every name must appear exactly once, as a whole number.
    """
    figures = {}
    for line in text.splitlines():
        match = SUMMARY.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if not re.fullmatch(r"[0-9]+", value):
            raise LogicError(f"unparsed summary line: {line.strip()!r}")
        if name in figures:
            raise LogicError(f"summary line {name} appears twice")
        figures[name] = int(value)

    missing = [name for name in names if name not in figures]
    if missing:
        raise LogicError(f"no summary line for {', '.join(missing)}; the run did not finish")
    return figures


def findings(text):
    return [line for line in text.splitlines() if FINDING.match(line)]


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

def ideal_trim(step_v):
    """Return the weights of a binary trim with this step, as write_params takes them."""
    weights = [step_v * 2 ** position for position in range(model.TRIM_BITS)]
    return {"raise": weights, "lower": list(weights), "zero": step_v}


def write_ideal_params(folder, netlist, references):
    array = model.read_array(netlist)
    units = model.draw_units(array, 0.0, np.random.default_rng(SEED))
    path = os.path.join(folder, "logic_params.txt")
    trim = {mode: ideal_trim(step_v) for mode, step_v in TRIM_STEP_V.items()}
    model.write_params(path, units, units, references, trim=trim)
    return path


def compile_test(kind, folder):
    try:
        return model.compile_bench(TESTS[kind][0], folder)
    except model.ModelError as error:
        raise LogicError(str(error)) from None


def simulate(kind, program, params, folder):
    """Run a compiled test; return its output, also kept in TOP.log."""
    top = TESTS[kind][0]
    result = subprocess.run([model.VVP, "-n", program, f"+model_params={params}"],
                            cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, f"{top}.log"), "w") as log:
        log.write(text)
    if result.returncode != 0 or "FATAL" in text:
        tail = "\n".join(text.splitlines()[-SHOWN_LINES:])
        raise LogicError(f"vvp {top} failed with exit code {result.returncode}:\n{tail}")
    return text


def run(kind, folder, netlist, references):
    """Compile and run one test; return (figures, findings)."""
    if kind not in TESTS:
        raise LogicError(f"no test {kind!r}, expected one of {', '.join(TESTS)}")
    _, _, _, summary = TESTS[kind]
    folder = os.path.abspath(folder)
    params = write_ideal_params(folder, netlist, references)
    program = compile_test(kind, folder)
    text = simulate(kind, program, params, folder)
    figures = parse_summary(text, summary)

    # A run that checked nothing, or never reached valid, is no pass
    if figures["conversions"] < 1:
        raise LogicError(f"{kind}: no conversion finished")
    if figures["calibrations"] < 1:
        raise LogicError(f"{kind}: no calibration finished")
    if kind == "bench" and figures["checks"] < 1:
        raise LogicError("bench: no check was made")
    if kind == "reset" and figures["output_bits"] < 1:
        raise LogicError("reset: no output bit was checked")
    return figures, findings(text)


def main(argv):
    if len(argv) != 2 or argv[1] not in TESTS:
        raise LogicError(f"usage: python3 -m nyala_sar.logic {'|'.join(TESTS)}")
    kind = argv[1]
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not netlist or not folder:
        raise LogicError("SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    references = model.references_from_env()

    figures, found = run(kind, folder, netlist, references)
    top, _, printed, _ = TESTS[kind]
    for line in found[:SHOWN_LINES]:
        print(f"logic: {line}")
    if len(found) > SHOWN_LINES:
        print(f"logic: {len(found) - SHOWN_LINES} more in {os.path.join(folder, top + '.log')}")
    print(f"logic: {figures['conversions']} conversions, {figures['calibrations']} calibrations")
    for name in printed:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    model.run_command(lambda: main(sys.argv), "logic")
