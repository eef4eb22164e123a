# flow_report.py ---------------------------------------------------------
# Route, timing and power figures of the sar_ctrl flow
# ------------------------------------------------------------------------
"""Reads the detailed router's metrics and the logs that flow/logic_flow.sh
leaves in its run folder, and prints the figures of the logic_flow bench.

The current is the report_power total at the typical view with the
activity of a gate-level simulation, once with the kit's tables and once
with the copy whose registers lose their default internal power groups.
The copy's figure counts only when the register's clock energy in ngspice
supports it.

    python3 -m nyala_sar.flow_report ROUTE_JSON RUN_FOLDER
"""

import json
import math
import os
import re
import sys

# Supply of the typical Liberty view (sg13g2_stdcell_typ_1p20V_25C)
TYPICAL_VDD = 1.2

# The row's clock, fast mode, and the low-noise mode's
PERIOD_NS = {"fast": 31.25, "low_noise": 125.0}

# The copy's tables count when the register's clock energy in ngspice lies
# within this fraction of theirs with D low and stays below their value
# plus this fraction with D high.
TABLE_AGREEMENT = 0.25

ROUTE_METRIC = "detailedroute__route__drc_errors"

LOGS = {
    "timing_slow":               "timing_slow.log",
    "timing_fast":               "timing_fast.log",
    "power_fast_stock":          "power_fast_stock.log",
    "power_fast_corrected":      "power_fast_corrected.log",
    "power_low_noise_stock":     "power_low_noise_stock.log",
    "power_low_noise_corrected": "power_low_noise_corrected.log",
    "register_stock":            "register_stock.log",
    "register_corrected":        "register_corrected.log",
    "register_energy":           "register_energy.log",
}

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$")
INSTANCE_POWER = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+register$")
PROBLEM = re.compile(r"^(error|warning)\b|\[(error|warning)\b", re.IGNORECASE)
SPICE_FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
SPICE_FAILURE = re.compile(r"^\s*error|\bfailed\b|timestep too small", re.IGNORECASE)

SPICE_FIGURES = ("q_low_v", "q_high_v", "internal_low_fj", "internal_high_fj",
                 "pin_low_fj", "pin_high_fj")


class ReportError(ValueError):
    pass


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not a finite number")
    return value


def _tagged(lines, tag, where):
    """Return the words after `tag` on the one line that starts with it."""
    found = [line.split()[1:] for line in lines if line.split()[:1] == [tag]]
    if len(found) != 1:
        raise ReportError(f"{where}: {len(found)} '{tag}' lines, expected 1")
    return found[0]


def _expect(lines, tag, value, where):
    words = _tagged(lines, tag, where)
    if words != [value]:
        raise ReportError(f"{where}: {tag} is {' '.join(words)!r}, expected {value!r}")


# ------------------------------------------------------------------------
# Detailed route
# ------------------------------------------------------------------------

def route_violations(text, where="route metrics"):
    """Return the DRC count left by the detailed router (5_2_route.json)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{where}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise ReportError(f"{where}: no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{where}: {ROUTE_METRIC} is {count!r}, not a count")
    return count


# ------------------------------------------------------------------------
# OpenSTA logs
# ------------------------------------------------------------------------

def _lines(text, corner, where):
    lines = [line.strip() for line in text.splitlines()]
    for line in lines:
        if PROBLEM.search(line):
            raise ReportError(f"{where}: {line}")
    if f"corner {corner}" not in lines:
        raise ReportError(f"{where}: not a log of the {corner} corner")
    return lines


def _section(lines, name, where):
    try:
        begin = lines.index(f"{name} begin")
        end = lines.index(f"{name} end")
    except ValueError:
        raise ReportError(f"{where}: no {name} section") from None
    if end < begin:
        raise ReportError(f"{where}: {name} section ends before it begins")
    return [line for line in lines[begin + 1:end] if line]


def _session(text, corner, where):
    lines = _lines(text, corner, where)
    findings = _section(lines, "check_setup", where)
    if findings:
        raise ReportError(f"{where}: check_setup reports {findings[:3]}")
    return lines


def worst_slacks(text, corner, where="timing log"):
    """Return (setup, hold) worst slack in ns from one corner's log.

    No slew, capacitance or fanout limit may be broken.
    """
    lines = _session(text, corner, where)
    broken = _section(lines, "limits", where)
    if broken:
        raise ReportError(f"{where}: limits broken: {broken[:3]}")
    slacks = {}
    for line in lines:
        match = WORST_SLACK.match(line)
        if not match:
            continue
        kind, value = match.groups()
        if kind in slacks:
            raise ReportError(f"{where}: worst {kind} slack reported twice")
        slacks[kind] = _number(value, where)
    for kind in ("max", "min"):
        if kind not in slacks:
            raise ReportError(f"{where}: no worst {kind} slack")
    return slacks["max"], slacks["min"]


def total_power_w(lines, where="power log"):
    """Return the total power (W) from the report_power table."""
    if not any(line.startswith("Group") and "Internal" in line for line in lines):
        raise ReportError(f"{where}: no report_power table")
    totals = [line for line in lines if line.startswith("Total")]
    if len(totals) != 1:
        raise ReportError(f"{where}: {len(totals)} Total rows, expected 1")
    match = POWER_TOTAL.match(totals[0])
    if not match:
        raise ReportError(f"{where}: cannot read {totals[0]!r}")
    internal, switching, leakage, total = (_number(value, where) for value in match.groups())
    if total <= 0.0 or not math.isclose(internal + switching + leakage, total, rel_tol=0.01):
        raise ReportError(f"{where}: Total row does not add up: {totals[0]!r}")
    return total


def annotated_pins(lines, where="power log"):
    """Return the count of pins annotated from the VCD; none may be left."""
    counts = {}
    for line in _section(lines, "annotation", where):
        words = line.split()
        if len(words) == 2 and words[0] in ("vcd", "unannotated"):
            if words[0] in counts:
                raise ReportError(f"{where}: {words[0]} counted twice")
            if not words[1].isdigit():
                raise ReportError(f"{where}: cannot read {line!r}")
            counts[words[0]] = int(words[1])
        elif line != "Unannotated pins:":
            raise ReportError(f"{where}: pin without activity from the VCD: {line}")
    if "vcd" not in counts or "unannotated" not in counts:
        raise ReportError(f"{where}: no annotation counts")
    if counts["vcd"] < 1 or counts["unannotated"] != 0:
        raise ReportError(f"{where}: {counts['vcd']} pins from the VCD, {counts['unannotated']} without")
    return counts["vcd"]


def power_log(text, mode, tables, where="power log"):
    """Return the figures of one final_power.tcl session."""
    lines = _session(text, "typical", where)
    _expect(lines, "mode", mode, where)
    _expect(lines, "tables", tables, where)
    period = _number(_tagged(lines, "period_ns", where)[0], where)
    if not math.isclose(period, PERIOD_NS[mode]):
        raise ReportError(f"{where}: clock of {period} ns, expected {PERIOD_NS[mode]} ns")

    die = _tagged(lines, "die_um", where)
    if len(die) != 2:
        raise ReportError(f"{where}: die_um holds {die}, expected width and height")
    width, height = (_number(value, where) for value in die)
    registers = _tagged(lines, "registers", where)
    if len(registers) != 1 or not registers[0].isdigit():
        raise ReportError(f"{where}: cannot read the register count {registers}")
    if width <= 0.0 or height <= 0.0 or int(registers[0]) < 1:
        raise ReportError(f"{where}: empty design")

    return {
        "current_ua": total_power_w(lines, where) / TYPICAL_VDD * 1e6,
        "annotated_pins": annotated_pins(lines, where),
        "die_area_um2": width * height,
        "registers": int(registers[0]),
    }


def register_energy_fj(text, tables, where="register log"):
    """Return {state: fJ per clock} of the one-register case, internal power."""
    lines = _lines(text, "typical", where)
    _expect(lines, "tables", tables, where)
    period = _number(_tagged(lines, "period_ns", where)[0], where)
    energies = {}
    state = None
    for line in lines:
        words = line.split()
        if words[:1] == ["state"]:
            state = words[1] if len(words) == 2 else None
            if state not in ("low", "high") or state in energies:
                raise ReportError(f"{where}: unexpected {line!r}")
            continue
        match = INSTANCE_POWER.match(line)
        if match:
            if state is None or state in energies:
                raise ReportError(f"{where}: register row outside a state: {line!r}")
            internal = _number(match.group(1), where)
            if internal <= 0.0:
                raise ReportError(f"{where}: no internal power in {line!r}")
            energies[state] = internal * period * 1e6
    for state in ("low", "high"):
        if state not in energies:
            raise ReportError(f"{where}: no register row with D {state}")
    return energies


# ------------------------------------------------------------------------
# ngspice log
# ------------------------------------------------------------------------

def spice_energy(text, where="register energy log"):
    """Return the deck's figures; Q must have held the state of each window."""
    figures = {}
    for line in text.splitlines():
        if SPICE_FAILURE.search(line):
            raise ReportError(f"{where}: {line.strip()}")
        match = SPICE_FIGURE.match(line.strip())
        if not match or match.group(1) not in SPICE_FIGURES:
            continue
        name, value = match.groups()
        if name in figures:
            raise ReportError(f"{where}: {name} printed twice")
        figures[name] = _number(value, where)
    missing = [name for name in SPICE_FIGURES if name not in figures]
    if missing:
        raise ReportError(f"{where}: no {', '.join(missing)}")
    if figures["q_low_v"] > 0.1 * TYPICAL_VDD or figures["q_high_v"] < 0.9 * TYPICAL_VDD:
        raise ReportError(f"{where}: Q at {figures['q_low_v']} V and {figures['q_high_v']} V "
                          f"did not hold low and high")
    for name in SPICE_FIGURES[2:]:
        if figures[name] <= 0.0:
            raise ReportError(f"{where}: {name} = {figures[name]} is not an energy drawn")
    return figures


def tables_supported(spice, corrected):
    """True when the ngspice energy supports the corrected tables."""
    low = abs(spice["internal_low_fj"] - corrected["low"]) <= TABLE_AGREEMENT * corrected["low"]
    high = spice["internal_high_fj"] <= (1.0 + TABLE_AGREEMENT) * corrected["high"]
    return low and high


# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------

def figures(route_text, logs):
    """Return the bench's figures and the slack of each corner."""
    corners = {
        "slow": worst_slacks(logs["timing_slow"], "slow", "slow timing log"),
        "fast": worst_slacks(logs["timing_fast"], "fast", "fast timing log"),
    }
    power = {}
    for mode in PERIOD_NS:
        for tables in ("stock", "corrected"):
            name = f"power_{mode}_{tables}"
            power[mode, tables] = power_log(logs[name], mode, tables, LOGS[name])
    first = power["fast", "stock"]
    for key, session in power.items():
        for item in ("die_area_um2", "registers", "annotated_pins"):
            if session[item] != first[item]:
                raise ReportError(f"{LOGS['power_%s_%s' % key]}: {item} {session[item]} "
                                  f"differs from {first[item]} of the fast stock session")

    stock = register_energy_fj(logs["register_stock"], "stock", LOGS["register_stock"])
    corrected = register_energy_fj(logs["register_corrected"], "corrected", LOGS["register_corrected"])
    spice = spice_energy(logs["register_energy"], LOGS["register_energy"])
    chosen = "corrected" if tables_supported(spice, corrected) else "stock"

    result = {
        "route_violations": route_violations(route_text),
        "setup_slack_ns": min(setup for setup, _ in corners.values()),
        "hold_slack_ns": min(hold for _, hold in corners.values()),
        "current_ua": power["fast", chosen]["current_ua"],
        "current_stock_ua": power["fast", "stock"]["current_ua"],
        "current_low_noise_ua": power["low_noise", chosen]["current_ua"],
        "corrected_tables": 1 if chosen == "corrected" else 0,
        "register_ngspice_fj": spice["internal_low_fj"],
        "register_stock_fj": stock["low"],
        "register_corrected_fj": corrected["low"],
        "register_ngspice_high_fj": spice["internal_high_fj"],
        "register_stock_high_fj": stock["high"],
        "register_corrected_high_fj": corrected["high"],
        "register_clock_pin_fj": spice["pin_low_fj"],
        "die_area_um2": first["die_area_um2"],
        "registers": first["registers"],
    }
    result["logic_current_ua"] = result["current_ua"]
    details = {
        "corners": corners,
        "annotated_pins": first["annotated_pins"],
        "current_corrected_ua": power["fast", "corrected"]["current_ua"],
        "current_low_noise_stock_ua": power["low_noise", "stock"]["current_ua"],
    }
    return result, details


PRINTED = (
    ("route_violations", "{}"),
    ("setup_slack_ns", "{:.3f}"),
    ("hold_slack_ns", "{:.3f}"),
    ("current_ua", "{:.1f}"),
    ("current_stock_ua", "{:.1f}"),
    ("current_low_noise_ua", "{:.1f}"),
    ("logic_current_ua", "{:.1f}"),
    ("corrected_tables", "{}"),
    ("register_ngspice_fj", "{:.2f}"),
    ("register_stock_fj", "{:.2f}"),
    ("register_corrected_fj", "{:.2f}"),
    ("register_ngspice_high_fj", "{:.2f}"),
    ("register_stock_high_fj", "{:.2f}"),
    ("register_corrected_high_fj", "{:.2f}"),
    ("register_clock_pin_fj", "{:.2f}"),
    ("die_area_um2", "{:.0f}"),
    ("registers", "{}"),
)


def read_logs(folder):
    texts = {}
    for name, file_name in LOGS.items():
        with open(os.path.join(folder, file_name)) as log:
            texts[name] = log.read()
    return texts


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m nyala_sar.flow_report ROUTE_JSON RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as route:
            route_text = route.read()
        result, details = figures(route_text, read_logs(argv[2]))
    except (OSError, ReportError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for corner, (setup, hold) in details["corners"].items():
        print(f"flow_report: {corner} corner, setup slack {setup:.3f} ns, hold slack {hold:.3f} ns",
              file=sys.stderr)
    print(f"flow_report: {details['annotated_pins']} pins annotated from each VCD; "
          f"fast mode {result['current_stock_ua']:.1f} uA with the kit's tables, "
          f"{details['current_corrected_ua']:.1f} uA with the copy; "
          f"low-noise mode {details['current_low_noise_stock_ua']:.1f} uA with the kit's tables",
          file=sys.stderr)
    print(f"flow_report: the register's ngspice energy "
          f"{'supports' if result['corrected_tables'] else 'does not support'} the copy's tables",
          file=sys.stderr)
    for name, form in PRINTED:
        print(f"{name} = {form.format(result[name])}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
