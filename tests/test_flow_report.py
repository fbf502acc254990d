"""Tests of the flow's figures."""

import json

import pytest

from snica import flow_report
from snica.flow_report import FlowReportError

ROUTE = {
    "detailedroute__route__drc_errors__iter:0": 58,
    "detailedroute__route__drc_errors": 3,
    "detailedroute__antenna__violating__nets": 2,
}
FINISH = {
    "finish__timing__setup__ws": 3999.02,
    "finish__timing__hold__ws": -0.0412,
}
REPORT = "finish report_checks -path_delay min\nCorner: fast\n  0.12 slack (MET)\nCorner: slow\n"


def work_folder(root, route=ROUTE, finish=FINISH, report=REPORT):
    stage = flow_report.STAGE
    for kind in ("logs", "reports", "results"):
        (root / kind / stage).mkdir(parents=True)
    (root / "results" / stage / "6_final.odb").write_bytes(b"odb")
    (root / "results" / stage / "6_final.gds").write_bytes(b"gds")
    (root / "logs" / stage / "5_2_route.json").write_text(json.dumps(route))
    (root / "logs" / stage / "6_report.json").write_text(json.dumps(finish))
    (root / "reports" / stage / "6_finish.rpt").write_text(report)
    return root


def test_known_reports(tmp_path):
    result = flow_report.figures(work_folder(tmp_path))
    print(f"read {result}")
    assert result["route_violations"] == 5
    assert result["setup_slack_ns"] == pytest.approx(3999.02)
    assert result["hold_slack_ns"] == pytest.approx(-0.0412)


def test_printed_figures(tmp_path, capsys):
    assert flow_report.main([str(work_folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["route_violations = 5", "setup_slack_ns = 3999.02", "hold_slack_ns = -0.0412"]


def test_missing_report_fails(tmp_path):
    work = work_folder(tmp_path)
    (work / "logs" / flow_report.STAGE / "6_report.json").unlink()
    with pytest.raises(FlowReportError):
        flow_report.figures(work)
    assert flow_report.main([str(work)]) == 1


def test_unfinished_flow_fails(tmp_path):
    work = work_folder(tmp_path)
    (work / "results" / flow_report.STAGE / "6_final.gds").unlink()
    with pytest.raises(FlowReportError, match="did not finish"):
        flow_report.figures(work)


def test_garbled_report_fails(tmp_path):
    work = work_folder(tmp_path)
    (work / "logs" / flow_report.STAGE / "5_2_route.json").write_text('{"detailedroute__route__drc')
    with pytest.raises(FlowReportError):
        flow_report.figures(work)


def test_garbled_slack_fails(tmp_path):
    work = work_folder(tmp_path, finish={**FINISH, "finish__timing__hold__ws": "n/a"})
    with pytest.raises(FlowReportError, match="not a number"):
        flow_report.figures(work)


def test_missing_violation_count_fails(tmp_path):
    route = {key: value for key, value in ROUTE.items() if key != "detailedroute__route__drc_errors"}
    with pytest.raises(FlowReportError, match="drc_errors"):
        flow_report.figures(work_folder(tmp_path, route=route))


def test_single_corner_fails(tmp_path):
    work = work_folder(tmp_path, report="Corner: slow\n")
    with pytest.raises(FlowReportError, match="fast"):
        flow_report.figures(work)
