# test_flow_activity.py --------------------------------------------------
# Tests of the activity run of the routed logic
# ------------------------------------------------------------------------

import os

import pytest

from nyala_sar import flow_activity, model
from nyala_sar.flow_activity import ActivityError

ARRAY = os.path.join(model.ROOT, "spice", "sar_cdac.spice")
RTL = os.path.join(model.ROOT, "rtl", "sar_ctrl.sv")
REFERENCES = (1.0, 0.2, 0.6)

SUMMARY = """VCD info: dumpfile activity_fast.vcd opened for output.
mode = fast
period_ps = 31250
window_cycles = 320
conversions = 20
wrong_codes = 0
unknown_edges = 0
"""


# ------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------

def test_clean_summary():
    figures = flow_activity.check_summary(SUMMARY, "fast", 20, 31.25)
    assert figures["conversions"] == 20


@pytest.mark.parametrize("old, new", [
    ("conversions = 20", "conversions = 19"),
    ("wrong_codes = 0", "wrong_codes = 1"),
    ("unknown_edges = 0", "unknown_edges = 320"),
    ("window_cycles = 320", "window_cycles = 300"),
    ("period_ps = 31250", "period_ps = 125000"),
    ("unknown_edges = 0\n", ""),
    ("conversions = 20", "conversions = twenty"),
])
def test_unclean_summary_fails(old, new):
    with pytest.raises(ActivityError):
        flow_activity.check_summary(SUMMARY.replace(old, new), "fast", 20, 31.25)


# ------------------------------------------------------------------------
# Runs, with the RTL standing in for the routed netlist
# ------------------------------------------------------------------------

def test_both_modes_leave_a_vcd(tmp_path):
    runs = flow_activity.run(RTL, str(tmp_path), ARRAY, REFERENCES)
    assert [(mode, conversions) for mode, conversions, _, _ in runs] == [("fast", 20), ("low_noise", 10)]
    for mode, conversions, period_ns, vcd in runs:
        text = open(vcd).read()
        assert "$scope module ctrl $end" in text
        times = [int(line[1:]) for line in text.splitlines() if line.startswith("#")]
        assert times[-1] - times[0] == round(conversions * flow_activity.CYCLES * period_ns * 1000)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ActivityError, match="iverilog"):
        flow_activity.run(str(tmp_path / "missing.v"), str(tmp_path), ARRAY, REFERENCES)
