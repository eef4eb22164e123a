# test_liberty_copy.py ---------------------------------------------------
# Tests of the Liberty copy of the register tables
# ------------------------------------------------------------------------

from pathlib import Path

import pytest

from nyala_sar import liberty_copy
from nyala_sar.liberty_copy import LibertyError

CASES = Path(__file__).parent / "cases"
KIT_TYPICAL = Path("/opt/orfs/flow/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib")


def cells():
    return (CASES / "flow_liberty_cells.lib").read_text()


def pin_powers(text, cell_name, pin_name):
    root = liberty_copy.parse_groups(text)
    cell = next(cell for cell in root.find("cell") if cell.name == cell_name)
    pin = next(pin for pin in cell.find("pin") if pin.name == pin_name)
    return [power.attributes(text).get("when") for power in pin.find("internal_power")]


# ------------------------------------------------------------------------
# Boolean functions
# ------------------------------------------------------------------------

@pytest.mark.parametrize("expression, state, value", [
    ("RESET_B'", {"RESET_B": True}, False),
    ("!A*B+C", {"A": False, "B": True, "C": False}, True),
    ("!A*B+C", {"A": True, "B": True, "C": False}, False),
    ("(A ^ B) & C", {"A": True, "B": False, "C": True}, True),
    ("A B", {"A": True, "B": False}, False),
    ("!(A | B)", {"A": False, "B": False}, True),
])
def test_functions(expression, state, value):
    evaluate, names = liberty_copy.parse_function(expression)
    assert evaluate(state) is value
    assert names == sorted(state)


@pytest.mark.parametrize("expression", ["A % B", "(A * B", "A * B)", "", "A +"])
def test_garbled_functions_fail(expression):
    with pytest.raises(LibertyError):
        liberty_copy.parse_function(expression)


# ------------------------------------------------------------------------
# Copy
# ------------------------------------------------------------------------

def test_covered_default_dropped():
    copy, dropped = liberty_copy.corrected_copy(cells())
    assert dropped == [("flop", "CLK")]
    assert None not in pin_powers(copy, "flop", "CLK")
    assert len(pin_powers(copy, "flop", "CLK")) == 3


def test_uncovered_defaults_kept():
    copy, _ = liberty_copy.corrected_copy(cells())
    assert pin_powers(copy, "flop", "D") == ["CLK", None]
    assert pin_powers(copy, "flop", "RESET_B") == ["(CLK * !Q)", None]
    assert pin_powers(copy, "gate", "A_N") == ["B", None]
    assert pin_powers(copy, "flop", "Q") == [None]


def test_flip_flops():
    assert liberty_copy.flip_flops(cells()) == ["flop"]


def test_nothing_to_drop_fails():
    text = cells().replace("(!RESET_B * !Q)", "(!RESET_B * Q)")
    with pytest.raises(LibertyError, match="no register"):
        liberty_copy.corrected_copy(text)


@pytest.mark.parametrize("edit", [
    lambda text: text[:-3],
    lambda text: text + "}\n",
    lambda text: text.replace("/* Three", "/* Three").replace("*/", ""),
    lambda text: text.replace('values ("0.031")', 'values ("0.031)'),
])
def test_garbled_liberty_fails(edit):
    with pytest.raises(LibertyError):
        liberty_copy.corrected_copy(edit(cells()))


@pytest.mark.skipif(not KIT_TYPICAL.is_file(), reason="the platform's typical view is not installed")
def test_kit_register_clock():
    text = KIT_TYPICAL.read_text()
    copy, dropped = liberty_copy.corrected_copy(text)
    assert ("sg13g2_dfrbpq_1", "CLK") in dropped
    assert ("sg13g2_dfrbpq_1", "RESET_B") not in dropped
    assert None not in pin_powers(copy, "sg13g2_dfrbpq_1", "CLK")
    assert "sg13g2_dfrbpq_1" in liberty_copy.flip_flops(text)
    assert "sg13g2_lgcp_1" not in liberty_copy.flip_flops(text)
