"""Figures of the calibration logic's flow."""

import json
import math
import sys
from pathlib import Path

STAGE = Path("ihp-sg13g2") / "snica_cal" / "base"
CORNERS = ("slow", "fast")


class FlowReportError(Exception):
    """A flow report that is missing, garbled or incomplete."""


def read_metrics(path):
    """Read one stage's metrics file."""
    if not path.is_file():
        raise FlowReportError(f"{path}: no such report")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, name, path):
    """One finite number from a metrics table."""
    if name not in metrics:
        raise FlowReportError(f"{path}: no {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path}: {name} is not a number ({value!r})")
    return float(value)


def figures(work):
    """Routing violations and worst slacks from a flow's work folder."""
    work = Path(work)
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    results = work / "results" / STAGE

    # Require the routed design
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowReportError(f"{results / name}: the flow did not finish")

    # Count detailed routing and antenna violations
    route_path = logs / "5_2_route.json"
    route = read_metrics(route_path)
    violations = metric(route, "detailedroute__route__drc_errors", route_path)
    violations += metric(route, "detailedroute__antenna__violating__nets", route_path)

    # Take the worst slacks over both corners
    finish_path = logs / "6_report.json"
    finish = read_metrics(finish_path)
    setup = metric(finish, "finish__timing__setup__ws", finish_path)
    hold = metric(finish, "finish__timing__hold__ws", finish_path)

    # Check that both corners were timed
    report_path = reports / "6_finish.rpt"
    if not report_path.is_file():
        raise FlowReportError(f"{report_path}: no such report")
    report = report_path.read_text(errors="replace")
    for corner in CORNERS:
        if f"Corner: {corner}" not in report:
            raise FlowReportError(f"{report_path}: the {corner} corner was not timed")

    return {
        "route_violations": int(violations),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m snica.flow_report WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        results = figures(argv[0])
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, number in results.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
