# test_flow_report.py ----------------------------------------------------
# Tests of the route, timing and power readers of the logic flow
# ------------------------------------------------------------------------

import json
import re
from pathlib import Path

import pytest

from nyala_sar import flow_report
from nyala_sar.flow_report import ReportError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / f"flow_report_{name}").read_text()


def with_slack(text, kind, value):
    return re.sub(rf"^worst slack {kind} \S+$", f"worst slack {kind} {value}", text, flags=re.MULTILINE)


# ------------------------------------------------------------------------
# Known reports
# ------------------------------------------------------------------------

def test_known_figures():
    result, corners = flow_report.figures(case("route.json"), case("slow.txt"),
                                          case("fast.txt"), case("typical.txt"))
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(1.132)
    assert result["hold_slack_ns"] == pytest.approx(0.134)
    assert result["logic_current_ua"] == pytest.approx(1.6656e-4 / 1.2 * 1e6)
    assert corners == {"slow": (1.132, 0.258), "fast": (1.857, 0.134)}


@pytest.mark.parametrize("kind, figure", [("max", "setup_slack_ns"), ("min", "hold_slack_ns")])
@pytest.mark.parametrize("slow, fast", [("-0.250", "0.400"), ("0.400", "-0.250")])
def test_worst_of_both_corners(kind, figure, slow, fast):
    result, _ = flow_report.figures(case("route.json"), with_slack(case("slow.txt"), kind, slow),
                                    with_slack(case("fast.txt"), kind, fast), case("typical.txt"))
    assert result[figure] == pytest.approx(-0.25)


def test_route_violations_counted():
    metrics = json.loads(case("route.json"))
    metrics["detailedroute__route__drc_errors"] = 7
    assert flow_report.route_violations(json.dumps(metrics)) == 7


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
    lambda text: text.replace("corner slow", "corner fast"),
    lambda text: "[WARNING STA-1551] spef net not found.\n" + text,
    lambda text: "",
])
def test_garbled_timing_log_fails(edit):
    with pytest.raises(ReportError):
        flow_report.worst_slacks(edit(case("slow.txt")), "slow")


@pytest.mark.parametrize("edit", [
    lambda text: re.sub(r"^Total .*$", "", text, flags=re.MULTILINE),
    lambda text: text.replace("1.6656e-04 100.0%", "nan 100.0%"),
    lambda text: text.replace("1.6656e-04 100.0%", "2.6656e-04 100.0%"),
    lambda text: text.replace("Group ", "Grp "),
    lambda text: text + "Total 1.0e-04 0 0 1.0e-04 100.0%\n",
])
def test_garbled_power_report_fails(edit):
    with pytest.raises(ReportError):
        flow_report.total_power_w(edit(case("typical.txt")))


def test_missing_report_fails(capsys):
    paths = [CASES / "flow_report_route.json", CASES / "flow_report_slow.txt",
             CASES / "flow_report_absent.txt", CASES / "flow_report_typical.txt"]
    assert flow_report.main(["flow_report"] + [str(path) for path in paths]) == 1
    assert capsys.readouterr().out == ""


def test_printed_figures(capsys):
    paths = [CASES / f"flow_report_{name}" for name in ("route.json", "slow.txt", "fast.txt", "typical.txt")]
    assert flow_report.main(["flow_report"] + [str(path) for path in paths]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_ns = 1.132",
        "hold_slack_ns = 0.134",
        "logic_current_ua = 138.8",
    ]
