# test_logic.py ----------------------------------------------------------
# Tests of the logic bench runner and its summary parser
# ------------------------------------------------------------------------

import os

import pytest

from nyala_sar import logic, model

CASES = os.path.join(os.path.dirname(__file__), "cases")
ARRAY = os.path.join(model.ROOT, "spice", "sar_cdac.spice")
REFERENCES = (1.0, 0.2, 0.6)

BENCH_SUMMARY = ("conversions", "calibrations", "failures", "checks")
RESET_SUMMARY = ("conversions", "calibrations", "output_bits", "unknown_outputs")


def case(name):
    with open(os.path.join(CASES, name)) as text:
        return text.read()


# ------------------------------------------------------------------------
# Summary parser
# ------------------------------------------------------------------------

def test_bench_pass():
    figures = logic.parse_summary(case("logic_bench_pass.txt"), BENCH_SUMMARY)
    assert figures == {"conversions": 2205, "calibrations": 28, "failures": 0, "checks": 500286}


def test_bench_fault_counts_and_findings():
    text = case("logic_bench_fault.txt")
    figures = logic.parse_summary(text, BENCH_SUMMARY)
    assert figures["failures"] == 5503
    assert figures["checks"] == 498081
    found = logic.findings(text)
    assert len(found) == 8
    assert found[0].startswith("fail at 593.8 ns: conversion 1 cycle 13")


def test_reset_pass():
    figures = logic.parse_summary(case("logic_reset_pass.txt"), RESET_SUMMARY)
    assert figures == {"conversions": 4, "calibrations": 1, "output_bits": 20400, "unknown_outputs": 0}


@pytest.mark.parametrize("name, names", [
    ("logic_bench_truncated.txt", BENCH_SUMMARY),
    ("logic_bench_garbled.txt", BENCH_SUMMARY),
    ("logic_bench_no_calibration.txt", BENCH_SUMMARY),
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
# Ideal trim
# ------------------------------------------------------------------------

def test_ideal_trim_is_binary():
    weights = logic.ideal_trim(0.2e-3)
    assert weights["raise"] == pytest.approx([0.2e-3 * 2 ** k for k in range(7)])
    assert weights["lower"] == weights["raise"]
    assert weights["zero"] == 0.2e-3


def test_ideal_params_carry_the_trim_of_each_mode(tmp_path):
    path = logic.write_ideal_params(str(tmp_path), ARRAY, REFERENCES)
    lines = [line.split() for line in open(path)]
    raised = {(line[0], int(line[1])): float(line[2]) for line in lines if line[0].startswith("trim_raise")}
    zero = {line[0]: float(line[1]) for line in lines if line[0].startswith("trim_zero")}
    assert raised[("trim_raise_fast", 6)] == pytest.approx(12.8e-3)
    assert raised[("trim_raise_low_noise", 0)] == pytest.approx(0.1e-3)
    assert zero == {"trim_zero_fast": pytest.approx(0.2e-3), "trim_zero_low_noise": pytest.approx(0.1e-3)}


# ------------------------------------------------------------------------
# Runs on the current sar_ctrl
# ------------------------------------------------------------------------

def test_bench_run_passes(tmp_path):
    figures, found = logic.run("bench", str(tmp_path), ARRAY, REFERENCES)
    assert found == []
    assert figures["failures"] == 0
    assert figures["checks"] > 450000
    assert figures["conversions"] == 2205
    assert figures["calibrations"] == 28


def test_reset_run_passes(tmp_path):
    figures, found = logic.run("reset", str(tmp_path), ARRAY, REFERENCES)
    assert found == []
    assert figures["unknown_outputs"] == 0
    assert figures["output_bits"] == 340 * 60
    assert figures["conversions"] == 4
    assert figures["calibrations"] == 1


def test_run_without_parameters_fails(tmp_path):
    program = logic.compile_test("reset", str(tmp_path))
    with pytest.raises(logic.LogicError):
        logic.simulate("reset", program, str(tmp_path / "missing.txt"), str(tmp_path))


def test_run_without_array_fails(tmp_path):
    with pytest.raises(model.ModelError):
        logic.run("bench", str(tmp_path), str(tmp_path / "missing.spice"), REFERENCES)
