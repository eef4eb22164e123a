# test_flow_loads.py -----------------------------------------------------
# Tests of the output-load reader of the logic flow
# ------------------------------------------------------------------------

from pathlib import Path

import pytest

from nyala_sar import flow_loads, netlist
from nyala_sar.netlist import NetlistError

CASES = Path(__file__).parent / "cases"
MACRO = CASES / "flow_loads_macro.spice"

# Oxide capacitance from toxo and epsroxo of sg13g2_moslv_parm.lib
NMOS_FF_PER_UM2 = 15.413
PMOS_FF_PER_UM2 = 17.525


def load_ff(nmos_um2=0.0, pmos_um2=0.0):
    return nmos_um2 * NMOS_FF_PER_UM2 + pmos_um2 * PMOS_FF_PER_UM2


# ------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------

def test_oxide_capacitance():
    assert flow_loads.COX_FF_PER_UM2["sg13_lv_nmos"] == pytest.approx(NMOS_FF_PER_UM2, rel=1e-4)
    assert flow_loads.COX_FF_PER_UM2["sg13_lv_pmos"] == pytest.approx(PMOS_FF_PER_UM2, rel=1e-4)


@pytest.mark.parametrize("text, value", [
    ("0.5u", 0.5e-6), ("12f", 12e-15), ("2e-6", 2e-6), ("1meg", 1e6), ("3", 3.0), ("0.13um", 0.13e-6),
])
def test_spice_numbers(text, value):
    assert netlist.spice_number(text) == pytest.approx(value)


def test_expression_with_parameter():
    value = netlist.evaluate("'2*(0.5u*scale+0.34u)'", {"scale": 12.0})
    assert value == pytest.approx(2 * (6e-6 + 0.34e-6))


@pytest.mark.parametrize("text", ["'0.5u*width'", "'0.5u**2'", "'__import__'", "'1u+'"])
def test_unreadable_expression_fails(text):
    with pytest.raises(NetlistError):
        netlist.evaluate(text, {"scale": 1.0})


# ------------------------------------------------------------------------
# Known netlist
# ------------------------------------------------------------------------

def test_driver_by_scale():
    cells = netlist.read_subcircuits([MACRO])
    up = flow_loads.gate_load_ff(cells, "driver", "up", {"scale": 12.0})
    down = flow_loads.gate_load_ff(cells, "driver", "dn", {"scale": 12.0})
    assert up == pytest.approx(load_ff(nmos_um2=0.3 * 12 * 0.13, pmos_um2=0.5 * 12 * 0.13), rel=1e-4)
    assert down == pytest.approx(load_ff(nmos_um2=2 * 12 * 0.13), rel=1e-4)


def test_macro_loads():
    loads = flow_loads.macro_loads(netlist.read_subcircuits([MACRO]), "macro")
    wire = flow_loads.WIRE_FF
    assert len(loads) == 48
    assert loads["up_p[8]"] == pytest.approx(wire + load_ff(0.3 * 12 * 0.13, 0.5 * 12 * 0.13), rel=1e-4)
    assert loads["dn_n[6]"] == pytest.approx(wire + load_ff(2 * 4 * 0.13), rel=1e-4)
    assert loads["up_n[0]"] == pytest.approx(wire + load_ff(0.3 * 0.13, 0.5 * 0.13), rel=1e-4)
    assert loads["sample"] == pytest.approx(wire + load_ff(pmos_um2=2 * 0.13), rel=1e-4)
    assert loads["park"] == pytest.approx(wire + load_ff(nmos_um2=2 * 1.0), rel=1e-4)
    assert loads["comp_en"] == pytest.approx(wire + load_ff(0.5 * 0.13, 1.0 * 0.13), rel=1e-4)
    assert loads["lownoise_reg"] == pytest.approx(wire + load_ff(nmos_um2=0.13), rel=1e-4)
    assert loads["trim[7]"] == pytest.approx(wire + load_ff(0.3 * 0.13, 0.3 * 0.13), rel=1e-4)
    assert loads["trim[0]"] == pytest.approx(wire + load_ff(nmos_um2=2 * 0.3 * 0.13), rel=1e-4)


def test_sdc_lines_in_picofarad():
    lines = flow_loads.sdc_lines({"up_p[8]": 63.44, "sample": 21.1})
    assert lines == ["set_load 0.02110 [get_ports {sample}]",
                     "set_load 0.06344 [get_ports {up_p[8]}]"]


# ------------------------------------------------------------------------
# Garbled and missing netlists
# ------------------------------------------------------------------------

def test_unclosed_subcircuit_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        netlist.read_subcircuits([CASES / "flow_loads_no_ends.spice"])


def test_gate_without_length_fails():
    cells = netlist.read_subcircuits([CASES / "flow_loads_no_length.spice"])
    with pytest.raises(NetlistError, match="no w or l"):
        flow_loads.gate_load_ff(cells, "latch", "comp_en")


def test_missing_cell_fails():
    cells = netlist.read_subcircuits([MACRO])
    del cells["latch"]
    with pytest.raises(NetlistError, match="no netlist defines"):
        flow_loads.macro_loads(cells, "macro")


def test_missing_top_fails():
    with pytest.raises(NetlistError, match="no subcircuit"):
        flow_loads.macro_loads(netlist.read_subcircuits([MACRO]), "nyala_sar_analog")


def test_missing_file_fails(capsys):
    assert flow_loads.main(["flow_loads", "macro", str(CASES / "flow_loads_absent.spice")]) == 1
    assert capsys.readouterr().out == ""
