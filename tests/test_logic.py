# test_logic.py ----------------------------------------------------------
# Tests of the logic bench runner and its summary parser
# ------------------------------------------------------------------------

import os

import pytest

from nyala_sar import logic, model

CASES = os.path.join(os.path.dirname(__file__), "cases")
ARRAY = os.path.join(model.ROOT, "spice", "sar_cdac.spice")
REFERENCES = (1.0, 0.2, 0.6)

BENCH_SUMMARY = ("conversions", "failures", "checks")
RESET_SUMMARY = ("conversions", "output_bits", "unknown_outputs")


def case(name):
    with open(os.path.join(CASES, name)) as text:
        return text.read()


# ------------------------------------------------------------------------
# Summary parser
# ------------------------------------------------------------------------

def test_bench_pass():
    figures = logic.parse_summary(case("logic_bench_pass.txt"), BENCH_SUMMARY)
    assert figures == {"conversions": 2135, "failures": 0, "checks": 338197}


def test_bench_fault_counts_and_findings():
    text = case("logic_bench_fault.txt")
    figures = logic.parse_summary(text, BENCH_SUMMARY)
    assert figures["failures"] == 5330
    assert figures["checks"] == 336062
    found = logic.findings(text)
    assert len(found) == 8
    assert found[0].startswith("fail at 593.8 ns: conversion 1 cycle 13")


def test_reset_pass():
    figures = logic.parse_summary(case("logic_reset_pass.txt"), RESET_SUMMARY)
    assert figures == {"conversions": 3, "output_bits": 3264, "unknown_outputs": 0}


@pytest.mark.parametrize("name, names", [
    ("logic_bench_truncated.txt", BENCH_SUMMARY),
    ("logic_bench_garbled.txt", BENCH_SUMMARY),
    ("logic_reset_garbled.txt", RESET_SUMMARY),
    ("logic_bench_pass.txt", RESET_SUMMARY),
])
def test_bad_summary_fails(name, names):
    with pytest.raises(logic.LogicError):
        logic.parse_summary(case(name), names)


def test_repeated_summary_fails():
    text = case("logic_bench_pass.txt") + "failures = 0\n"
    with pytest.raises(logic.LogicError):
        logic.parse_summary(text, BENCH_SUMMARY)


def test_empty_output_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_summary("", BENCH_SUMMARY)


# ------------------------------------------------------------------------
# Runs on the current sar_ctrl
# ------------------------------------------------------------------------

def test_bench_run_passes(tmp_path):
    figures, found = logic.run("bench", str(tmp_path), ARRAY, REFERENCES)
    assert found == []
    assert figures["failures"] == 0
    assert figures["checks"] > 300000
    assert figures["conversions"] == 2135


def test_reset_run_passes(tmp_path):
    figures, found = logic.run("reset", str(tmp_path), ARRAY, REFERENCES)
    assert found == []
    assert figures["unknown_outputs"] == 0
    assert figures["output_bits"] == 64 * 51
    assert figures["conversions"] == 3


def test_run_without_parameters_fails(tmp_path):
    program = logic.compile_test("reset", str(tmp_path))
    with pytest.raises(logic.LogicError):
        logic.simulate("reset", program, str(tmp_path / "missing.txt"), str(tmp_path))


def test_run_without_array_fails(tmp_path):
    with pytest.raises(model.ModelError):
        logic.run("bench", str(tmp_path), str(tmp_path / "missing.spice"), REFERENCES)
