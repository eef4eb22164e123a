# test_extracted.py ------------------------------------------------------
# Tests of the merged extraction
# ------------------------------------------------------------------------

from pathlib import Path

import pytest

from nyala_sar import extracted
from nyala_sar.extracted import ExtractedError
from nyala_sar.netlist import spice_number

CASES = Path(__file__).resolve().parent / "cases"
MAGIC = (CASES / "extracted_magic.spice").read_text()
PORTS = extracted.subckt_ports((CASES / "extracted_schematic.spice").read_text(), "sar_unit")


def devices(text):
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].startswith("XM"):
            params = dict(word.split("=") for word in words[6:])
            found[tuple(words[1:5])] = params
    return found


def test_schematic_port_order():
    text = extracted.merge(MAGIC, PORTS, "sar_unit")
    assert ".subckt sar_unit in out di low vss" in text.split("\n")
    assert text.rstrip().endswith(".ends sar_unit")


def test_fingers_merge_with_their_junctions_kept():
    found = devices(extracted.merge(MAGIC, PORTS, "sar_unit"))
    unit = found[("bank", "di", "bank", "vss")]
    assert unit["m"] == "3"
    assert 3 * spice_number(unit["as"]) == pytest.approx(0.3e-12)
    assert 3 * spice_number(unit["ad"]) == pytest.approx(3 * 55.5e-15)
    assert 3 * spice_number(unit["ps"]) == pytest.approx(3.2e-6)
    assert unit["pre_layout"] == "0"


def test_swapped_drain_and_source_merge():
    found = devices(extracted.merge(MAGIC, PORTS, "sar_unit"))
    pair = found[("out", "in", "tail", "vss")]
    assert pair["m"] == "2"
    assert 2 * spice_number(pair["ad"]) == pytest.approx(0.4e-12)
    assert 2 * spice_number(pair["as"]) == pytest.approx(0.2e-12)
    assert len(found) == 2


def test_other_lines_kept():
    text = extracted.merge(MAGIC, PORTS, "sar_unit")
    assert "X5 di low cap_cmim l=3.6u w=3.6u" in text
    assert "C1 out di 0.03f" in text


def test_port_without_net_raises():
    with pytest.raises(ExtractedError, match="no net"):
        extracted.merge(MAGIC, PORTS + ["trim0"], "sar_unit")


def test_other_cell_raises():
    with pytest.raises(ExtractedError):
        extracted.merge(MAGIC, PORTS, "sar_comparator")


def test_unreadable_parameter_raises():
    with pytest.raises(ExtractedError, match="unreadable"):
        extracted.merge(MAGIC.replace("w=1u\n", "w 1u\n"), PORTS, "sar_unit")
