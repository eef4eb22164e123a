# test_spice_run.py ------------------------------------------------------
# Tests of the block deck runner
# ------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from nyala_sar import spice_run
from nyala_sar.spice_run import ROOT, SpiceError, local_cosim, run_deck, wrapper_text

CASES   = Path(__file__).resolve().parent / "cases"
DIVIDER = CASES / "spice_run_divider.sp"
HEADER  = CASES / "spice_run_header.spice"
NETLIST = CASES / "spice_run_netlist.spice"


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """Environment of a command bench, with a .spiceinit that loads no models."""
    start = tmp_path / "spice"
    start.mkdir()
    (start / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(start))
    monkeypatch.setenv("SIGNOFF_HEADER", str(HEADER))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NETLIST))
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    return tmp_path / "run"


def includes(text):
    return re.findall(r'(?m)^\.include "([^"]+)"$', text)


# ------------------------------------------------------------------------
# Wrapper deck
# ------------------------------------------------------------------------

def test_header_and_netlist_come_first():
    lines = wrapper_text(DIVIDER, HEADER, NETLIST).split("\n")
    assert lines[0].startswith("* spice_run_divider.sp")
    assert lines[1:3] == [f'.include "{HEADER}"', f'.include "{NETLIST}"']
    assert "spice_run_divider.sp ----" not in "\n".join(lines)
    assert [line for line in lines if line][-1] == ".end"


def test_include_of_a_netlist_cell_is_dropped():
    text = wrapper_text(DIVIDER, HEADER, NETLIST)
    assert str(CASES / "spice_run_divider.spice") not in includes(text)
    assert str(CASES / "spice_run_load.spice") in includes(text)


def test_include_kept_when_the_netlist_lacks_the_cell():
    text = wrapper_text(DIVIDER, HEADER, HEADER)
    assert str(CASES / "spice_run_divider.spice") in includes(text)


def test_root_is_substituted():
    text = wrapper_text(DIVIDER, HEADER, HEADER)
    assert "$ROOT" not in text
    assert f"{ROOT}/tests/cases/spice_run_divider.spice" in includes(text)


def test_included_file_that_names_root_is_read_in(tmp_path):
    inner = tmp_path / "inner.inc"
    inner.write_text("* inner\nainner [a] [b] model\n.model model d_cosim simulation=\"$ROOT/x.vvp\"\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* title\n.include {inner}\n.end\n")
    text = wrapper_text(deck, HEADER, NETLIST, root="/project")
    assert str(inner) not in includes(text)
    assert 'simulation="/project/x.vvp"' in text
    assert "$ROOT" not in text


def test_cosim_program_is_copied_beside_the_deck(tmp_path):
    # ngspice would read /.../project/logic.vvp for /.../Project/logic.vvp
    program = tmp_path / "Project" / "logic.vvp"
    program.parent.mkdir()
    program.write_bytes(b"#! vvp\n")
    run = tmp_path / "run"
    run.mkdir()
    text = local_cosim(f'.model logic d_cosim simulation="ivlng"\n+ sim_args=["{program}"]\n', run)
    assert 'sim_args=["./logic.vvp"]' in text
    assert (run / "logic.vvp").read_bytes() == b"#! vvp\n"


def test_missing_cosim_program_raises(tmp_path):
    with pytest.raises(SpiceError, match="does not exist"):
        local_cosim(f'+ sim_args=["{tmp_path}/absent.vvp"]\n', tmp_path)


def test_cosim_program_with_a_capital_raises(tmp_path):
    program = tmp_path / "Logic.vvp"
    program.write_bytes(b"")
    with pytest.raises(SpiceError, match="capital"):
        local_cosim(f'+ sim_args=["{program}"]\n', tmp_path)


def test_parameter_override():
    text = wrapper_text(DIVIDER, HEADER, NETLIST, {"vin": 0.9})
    assert re.search(r"(?m)^\.param vin = 0\.9$", text)
    assert not re.search(r"(?m)^\.param vin = 1\.0$", text)


def test_unknown_parameter_raises():
    with pytest.raises(SpiceError, match="vout"):
        wrapper_text(DIVIDER, HEADER, NETLIST, {"vout": 0.9})


def test_shared_parameter_line_raises(tmp_path):
    deck = tmp_path / "shared.sp"
    deck.write_text("* shared\n.param vin=1 vout=2\n.end\n")
    with pytest.raises(SpiceError, match="shares"):
        wrapper_text(deck, HEADER, NETLIST, {"vin": 0.9})


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

def test_divider_runs_the_netlist_copy(bench):
    # netlist's 1k over 1k into a 1k load gives vin / 3; the deck's own copy would give vin / 7
    text = run_deck(DIVIDER, bench, {"vin": 0.9})
    value = float(re.search(r"(?m)^v\(out\) = (\S+)$", text)[1])
    assert value == pytest.approx(0.3, rel=1e-6)
    assert (bench / "spice_run_divider.log").read_text() == text


@pytest.mark.parametrize("variable", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"])
def test_missing_environment_raises(bench, monkeypatch, variable):
    monkeypatch.delenv(variable)
    with pytest.raises(SpiceError, match=variable):
        run_deck(DIVIDER, bench)


def test_missing_header_file_raises(bench, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(SpiceError, match="does not exist"):
        run_deck(DIVIDER, bench)


def test_failing_run_raises(bench):
    with pytest.raises(SpiceError, match="exited with"):
        run_deck(CASES / "spice_run_broken.sp", bench)


def test_error_line_raises_on_a_clean_exit(bench):
    with pytest.raises(SpiceError, match="does not bracket"):
        run_deck(CASES / "spice_run_error_line.sp", bench)


def test_failure_lines():
    text = ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-08\n"
            "Error: measure  t_up  when(WHEN) : out of interval\n"
            "ERROR: unknown\n"
            "Note: Simulation executed from .control section\n"
            "trip_error = 0.1\n")
    assert len(spice_run.failures(text)) == 3
