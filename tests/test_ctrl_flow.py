"""Gain register flow report tests"""

import importlib.util
import pathlib

import pytest

HERE = pathlib.Path(__file__).resolve().parent
SPEC = importlib.util.spec_from_file_location("ctrl_flow", HERE.parent / "benches" / "ctrl_flow.py")
ctrl_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ctrl_flow)

REPORT = (HERE / "cases" / "ctrl_finish.rpt").read_text()
METRICS = {"finish__timing__setup__ws": 18.4967, "finish__timing__hold__ws": 0.190824}
VIOLATION = """violation type: Short
    srcs: net4 net5
    bbox = ( 30.1, 40.2 ) - ( 30.3, 40.5 ) on Layer Metal2
"""


def test_worst_paths():
    print("reading the worst hold and setup paths")
    worst = ctrl_flow.worst_paths(REPORT)
    assert worst == {"min": (0.19, "fast"), "max": (18.5, "slow")}


def test_timing_takes_metrics_and_corners():
    print("matching metrics with report paths")
    assert ctrl_flow.timing(METRICS, REPORT) == {"setup": (18.4967, "slow"), "hold": (0.190824, "fast")}


def test_violated_path_keeps_its_sign():
    print("reading a violated hold path")
    report = REPORT.replace("0.19   slack (MET)", "-0.21   slack (VIOLATED)")
    assert ctrl_flow.worst_paths(report)["min"] == (-0.21, "fast")
    metrics = dict(METRICS, finish__timing__hold__ws=-0.2104)
    assert ctrl_flow.timing(metrics, report)["hold"] == (-0.2104, "fast")


@pytest.mark.parametrize("report, message", [
    (REPORT.replace("0.19   slack (MET)", "0.19   slack (VIOLATED)"), "marked VIOLATED"),
    (REPORT.replace("Corner: fast\n", ""), "0 corners"),
    (REPORT.replace("18.50   slack (MET)", "18.50 slack unknown"), "0 slacks"),
    (REPORT.replace("finish report_checks -path_delay max\n", "finish report_checks -path_delay maximum\n"), "no report_checks -path_delay max"),
    ("", "no report_checks"),
])
def test_garbled_report_fails(report, message):
    print(f"refusing a report with {message}")
    with pytest.raises(ctrl_flow.FlowError, match=message):
        ctrl_flow.worst_paths(report)


def test_metrics_that_disagree_fail():
    print("refusing metrics that the report does not bear out")
    with pytest.raises(ctrl_flow.FlowError, match="in the metrics"):
        ctrl_flow.timing(dict(METRICS, finish__timing__setup__ws=-18.4967), REPORT)
    with pytest.raises(ctrl_flow.FlowError, match="hold no"):
        ctrl_flow.timing({"finish__timing__setup__ws": 18.4967}, REPORT)
    with pytest.raises(ctrl_flow.FlowError, match="not a number"):
        ctrl_flow.timing(dict(METRICS, finish__timing__hold__ws="N/A"), REPORT)


def test_route_violations():
    print("counting route violations")
    assert ctrl_flow.route_violations({"detailedroute__route__drc_errors": 0}, "") == 0
    assert ctrl_flow.route_violations({"detailedroute__route__drc_errors": 2}, VIOLATION * 2) == 2
    with pytest.raises(ctrl_flow.FlowError, match="lists 1"):
        ctrl_flow.route_violations({"detailedroute__route__drc_errors": 0}, VIOLATION)
    with pytest.raises(ctrl_flow.FlowError, match="hold no"):
        ctrl_flow.route_violations({}, "")


def test_missing_flow_fails(monkeypatch):
    print("running without the flow")
    monkeypatch.setenv("FLOW_HOME", str(HERE / "nokit"))
    with pytest.raises(ctrl_flow.FlowError, match="FLOW_HOME"):
        ctrl_flow.main()
