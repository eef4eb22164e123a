# test_flow_report.py ----------------------------------------------------
# Tests of the route, timing and power readers of the logic flow
# ------------------------------------------------------------------------

import json
import re
import shutil
from pathlib import Path

import pytest

from nyala_sar import flow_report
from nyala_sar.flow_report import ReportError

CASES = Path(__file__).parent / "cases"

CASE_NAMES = {
    "timing_slow": "slow.txt",
    "timing_fast": "fast.txt",
    "power_fast_stock": "power_fast_stock.txt",
    "power_fast_corrected": "power_fast_corrected.txt",
    "power_low_noise_stock": "power_low_noise_stock.txt",
    "power_low_noise_corrected": "power_low_noise_corrected.txt",
    "register_stock": "register_stock.txt",
    "register_corrected": "register_corrected.txt",
    "register_energy": "register_energy.txt",
}


def case(name):
    return (CASES / f"flow_report_{name}").read_text()


def logs(**edits):
    texts = {key: case(name) for key, name in CASE_NAMES.items()}
    for key, edit in edits.items():
        texts[key] = edit(texts[key])
    return texts


def with_slack(text, kind, value):
    return re.sub(rf"^worst slack {kind} \S+$", f"worst slack {kind} {value}", text, flags=re.MULTILINE)


def with_figure(text, name, value):
    return re.sub(rf"^{name} = \S+$", f"{name} = {value}", text, flags=re.MULTILINE)


def run_folder(folder, **edits):
    for key, text in logs(**edits).items():
        (folder / flow_report.LOGS[key]).write_text(text)
    shutil.copy(CASES / "flow_report_route.json", folder / "route.json")
    return [str(folder / "route.json"), str(folder)]


# ------------------------------------------------------------------------
# Known reports
# ------------------------------------------------------------------------

def test_known_figures():
    result, details = flow_report.figures(case("route.json"), logs())
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(1.132)
    assert result["hold_slack_ns"] == pytest.approx(0.134)
    assert details["corners"] == {"slow": (1.132, 0.258), "fast": (1.857, 0.134)}

    assert result["corrected_tables"] == 1
    assert result["current_ua"] == pytest.approx(9.5885e-5 / 1.2 * 1e6)
    assert result["current_stock_ua"] == pytest.approx(1.6218e-4 / 1.2 * 1e6)
    assert result["current_low_noise_ua"] == pytest.approx(2.4062e-5 / 1.2 * 1e6)
    assert result["logic_current_ua"] == result["current_ua"]

    assert result["register_ngspice_fj"] == pytest.approx(19.2082)
    assert result["register_ngspice_high_fj"] == pytest.approx(19.3565)
    assert result["register_clock_pin_fj"] == pytest.approx(5.38005)
    assert result["register_stock_fj"] == pytest.approx(1.678773e-6 * 31.25e-9 * 1e15)
    assert result["register_corrected_fj"] == pytest.approx(6.764832e-7 * 31.25e-9 * 1e15)
    assert result["register_stock_high_fj"] == pytest.approx(2.018154e-6 * 31.25e-9 * 1e15)
    assert result["register_corrected_high_fj"] == pytest.approx(1.015864e-6 * 31.25e-9 * 1e15)

    assert result["die_area_um2"] == pytest.approx(121.145 ** 2)
    assert result["registers"] == 66
    assert details["annotated_pins"] == 1051


@pytest.mark.parametrize("kind, figure", [("max", "setup_slack_ns"), ("min", "hold_slack_ns")])
@pytest.mark.parametrize("slow, fast", [("-0.250", "0.400"), ("0.400", "-0.250")])
def test_worst_of_both_corners(kind, figure, slow, fast):
    result, _ = flow_report.figures(case("route.json"), logs(
        timing_slow=lambda text: with_slack(text, kind, slow),
        timing_fast=lambda text: with_slack(text, kind, fast)))
    assert result[figure] == pytest.approx(-0.25)


def test_route_violations_counted():
    metrics = json.loads(case("route.json"))
    metrics["detailedroute__route__drc_errors"] = 7
    assert flow_report.route_violations(json.dumps(metrics)) == 7


# ------------------------------------------------------------------------
# Choice of tables
# ------------------------------------------------------------------------

@pytest.mark.parametrize("name, value", [
    ("internal_low_fj", "52.0"),
    ("internal_low_fj", "15.0"),
    ("internal_high_fj", "40.0"),
])
def test_stock_tables_unless_supported(name, value):
    result, _ = flow_report.figures(case("route.json"), logs(
        register_energy=lambda text: with_figure(text, name, value)))
    assert result["corrected_tables"] == 0
    assert result["current_ua"] == result["current_stock_ua"]
    assert result["current_low_noise_ua"] == pytest.approx(4.0635e-5 / 1.2 * 1e6)


def test_corrected_tables_within_agreement():
    result, _ = flow_report.figures(case("route.json"), logs(
        register_energy=lambda text: with_figure(text, "internal_low_fj", "16.5")))
    assert result["corrected_tables"] == 1
    assert result["current_ua"] < result["current_stock_ua"]


# ------------------------------------------------------------------------
# Missing and garbled reports
# ------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "", "{", "[]", '{"detailedroute__route__wirelength": 8301}',
    '{"detailedroute__route__drc_errors": "none"}', '{"detailedroute__route__drc_errors": -1}',
])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(ReportError):
        flow_report.route_violations(text)


@pytest.mark.parametrize("edit", [
    lambda text: with_slack(text, "max", "INF"),
    lambda text: with_slack(text, "min", "0.1.2"),
    lambda text: re.sub(r"^worst slack min .*$", "", text, flags=re.MULTILINE),
    lambda text: text + "worst slack max 0.500\n",
    lambda text: text.replace("check_setup end", "Warning: There are 2 unconstrained endpoints.\ncheck_setup end"),
    lambda text: text.replace("check_setup begin\n", ""),
    lambda text: text.replace("limits end", "max fanout\nPin Limit Fanout Slack\nclkbuf_0_clk/X 8 9 -1 (VIOLATED)\nlimits end"),
    lambda text: text.replace("limits begin\n", ""),
    lambda text: text.replace("corner slow", "corner fast"),
    lambda text: "[WARNING STA-1551] spef net not found.\n" + text,
    lambda text: "",
])
def test_garbled_timing_log_fails(edit):
    with pytest.raises(ReportError):
        flow_report.worst_slacks(edit(case("slow.txt")), "slow")


@pytest.mark.parametrize("edit", [
    lambda text: re.sub(r"^Total .*$", "", text, flags=re.MULTILINE),
    lambda text: text.replace("9.5885e-05 100.0%", "nan 100.0%"),
    lambda text: text.replace("9.5885e-05 100.0%", "1.9589e-04 100.0%"),
    lambda text: text.replace("Group ", "Grp "),
    lambda text: text + "Total 1.0e-04 0 0 1.0e-04 100.0%\n",
    lambda text: text.replace("mode fast", "mode low_noise"),
    lambda text: text.replace("tables corrected", "tables stock"),
    lambda text: text.replace("period_ns 31.25", "period_ns 125.0"),
    lambda text: text.replace("period_ns 31.25\n", ""),
    lambda text: text.replace("registers 66", "registers many"),
    lambda text: text.replace("registers 66\n", ""),
    lambda text: text.replace("die_um 121.145 121.145", "die_um 121.145"),
    lambda text: text.replace("annotation begin\n", ""),
    lambda text: text.replace("unannotated     0", "unannotated     3"),
    lambda text: text.replace("Unannotated pins:", "Unannotated pins:\n_123_/A"),
    lambda text: text.replace("vcd          1051\n", ""),
    lambda text: "[WARNING STA-1452] clock clk vcd period 125.000 differs from SDC clock period 31.250\n" + text,
])
def test_garbled_power_log_fails(edit):
    with pytest.raises(ReportError):
        flow_report.power_log(edit(case("power_fast_corrected.txt")), "fast", "corrected")


def test_power_logs_of_one_design():
    with pytest.raises(ReportError, match="differs"):
        flow_report.figures(case("route.json"), logs(
            power_low_noise_stock=lambda text: text.replace("registers 66", "registers 60")))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("state high\n", ""),
    lambda text: re.sub(r"^ 2\.018154e-06 .*$", "", text, flags=re.MULTILINE),
    lambda text: text.replace("1.678773e-06", "0.000000e+00"),
    lambda text: text.replace("tables stock", "tables corrected"),
    lambda text: text.replace("state low", "state middle"),
    lambda text: text.replace("period_ns 31.25\n", ""),
    lambda text: text + "state low\n 1.0e-06 0 0 1.0e-06 register\n",
])
def test_garbled_register_log_fails(edit):
    with pytest.raises(ReportError):
        flow_report.register_energy_fj(edit(case("register_stock.txt")), "stock")


@pytest.mark.parametrize("edit", [
    lambda text: re.sub(r"^internal_high_fj = .*$", "", text, flags=re.MULTILINE),
    lambda text: with_figure(text, "internal_low_fj", "nan"),
    lambda text: with_figure(text, "pin_low_fj", "-5.1"),
    lambda text: with_figure(text, "q_low_v", "1.2"),
    lambda text: with_figure(text, "q_high_v", "0.2"),
    lambda text: text + "internal_low_fj = 19.0\n",
    lambda text: "Error: measure  low_vdd_q  (INTEG) : out of interval\n" + text,
    lambda text: text.replace("No. of Data Rows", "Error: timestep too small\nNo. of Data Rows"),
    lambda text: "",
])
def test_garbled_spice_log_fails(edit):
    with pytest.raises(ReportError):
        flow_report.spice_energy(edit(case("register_energy.txt")))


def test_missing_log_fails(tmp_path, capsys):
    arguments = run_folder(tmp_path)
    (tmp_path / "register_energy.log").unlink()
    assert flow_report.main(["flow_report"] + arguments) == 1
    assert capsys.readouterr().out == ""


def test_garbled_log_prints_nothing(tmp_path, capsys):
    arguments = run_folder(tmp_path, power_fast_corrected=lambda text: text.replace("annotation end\n", ""))
    assert flow_report.main(["flow_report"] + arguments) == 1
    assert capsys.readouterr().out == ""


def test_printed_figures(tmp_path, capsys):
    assert flow_report.main(["flow_report"] + run_folder(tmp_path)) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_ns = 1.132",
        "hold_slack_ns = 0.134",
        "current_ua = 79.9",
        "current_stock_ua = 135.2",
        "current_low_noise_ua = 20.1",
        "logic_current_ua = 79.9",
        "corrected_tables = 1",
        "register_ngspice_fj = 19.21",
        "register_stock_fj = 52.46",
        "register_corrected_fj = 21.14",
        "register_ngspice_high_fj = 19.36",
        "register_stock_high_fj = 63.07",
        "register_corrected_high_fj = 31.75",
        "register_clock_pin_fj = 5.38",
        "die_area_um2 = 14676",
        "registers = 66",
    ]
