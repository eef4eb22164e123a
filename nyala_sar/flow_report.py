# flow_report.py ---------------------------------------------------------
# Route, timing and power figures of the sar_ctrl flow
# ------------------------------------------------------------------------
"""Reads the detailed router's metrics and the OpenSTA logs of
flow/final_timing.tcl, and prints the figures of the logic_flow bench.

    python3 -m nyala_sar.flow_report ROUTE_JSON SLOW_LOG FAST_LOG TYPICAL_LOG
"""

import json
import math
import re
import sys

# Supply of the typical Liberty view (sg13g2_stdcell_typ_1p20V_25C)
TYPICAL_VDD = 1.2

ROUTE_METRIC = "detailedroute__route__drc_errors"

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$")
PROBLEM = re.compile(r"^(error|warning)\b|\[(error|warning)\b", re.IGNORECASE)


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

def _session(text, corner, where):
    lines = [line.strip() for line in text.splitlines()]
    for line in lines:
        if PROBLEM.search(line):
            raise ReportError(f"{where}: {line}")
    if f"corner {corner}" not in lines:
        raise ReportError(f"{where}: not a log of the {corner} corner")
    try:
        begin = lines.index("check_setup begin")
        end = lines.index("check_setup end")
    except ValueError:
        raise ReportError(f"{where}: no check_setup section") from None
    findings = [line for line in lines[begin + 1:end] if line]
    if end < begin or findings:
        raise ReportError(f"{where}: check_setup reports {findings[:3]}")
    return lines


def worst_slacks(text, corner, where="timing log"):
    """Return (setup, hold) worst slack in ns from one corner's log."""
    slacks = {}
    for line in _session(text, corner, where):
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


def total_power_w(text, where="power log"):
    """Return the total power (W) from the report_power table."""
    lines = _session(text, "typical", where)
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


# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------

def figures(route_text, slow_text, fast_text, typical_text):
    """Return the bench's figures and the slack of each corner."""
    corners = {
        "slow": worst_slacks(slow_text, "slow", "slow timing log"),
        "fast": worst_slacks(fast_text, "fast", "fast timing log"),
    }
    result = {
        "route_violations": route_violations(route_text),
        "setup_slack_ns": min(setup for setup, _ in corners.values()),
        "hold_slack_ns": min(hold for _, hold in corners.values()),
        "logic_current_ua": total_power_w(typical_text, "typical power log") / TYPICAL_VDD * 1e6,
    }
    return result, corners


def main(argv):
    if len(argv) != 5:
        print("usage: python3 -m nyala_sar.flow_report ROUTE_JSON SLOW_LOG FAST_LOG TYPICAL_LOG",
              file=sys.stderr)
        return 2
    try:
        texts = []
        for path in argv[1:]:
            with open(path) as report:
                texts.append(report.read())
        result, corners = figures(*texts)
    except (OSError, ReportError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for corner, (setup, hold) in corners.items():
        print(f"flow_report: {corner} corner, setup slack {setup:.3f} ns, hold slack {hold:.3f} ns",
              file=sys.stderr)
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    print(f"logic_current_ua = {result['logic_current_ua']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
