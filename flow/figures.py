"""Slack and routing figures of the zw_logic flow, from ORFS's reports and metrics."""
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
RUN = Path("sky130hd/zw_logic/base")
# metrics and reports written by the flow under WORK_HOME
CORNER_REPORT = Path("reports") / RUN / "6_corner_slack.rpt"
FINISH_METRICS = Path("logs") / RUN / "6_report.json"
ROUTE_METRICS = Path("logs") / RUN / "5_2_route.json"
# the flow's own worst slack over both corners must agree with the corners' report
AGREE_NS = 0.001
# OpenSTA reports an unconstrained check as 1e30
UNCONSTRAINED_NS = 1e29

LINE = re.compile(r"(\w+) (setup|hold) (\S+)")


class FlowError(Exception):
    pass


def corner_slacks(text):
    """{(corner, check): slack_ns} from the lines 'CORNER setup|hold SLACK'."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"unparsed line in the corner report: {line!r}")
        corner, check, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"slack is not a number: {line!r}") from None
        if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED_NS:
            raise FlowError(f"{corner} {check} is unconstrained: {line!r}")
        if (corner, check) in slacks:
            raise FlowError(f"{corner} {check} given twice")
        slacks[corner, check] = slack
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise FlowError(f"no {check} slack for the {corner} corner")
    return slacks


def worst(slacks, check):
    """Least slack of one check over the corners, and the corner that holds it."""
    corner = min(CORNERS, key=lambda name: slacks[name, check])
    return slacks[corner, check], corner


def metric(metrics, key, kind):
    value = metrics.get(key)
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"metric {key} is missing or not a count: {value!r}")
    else:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"metric {key} is missing or not a number: {value!r}")
    return value


def read_json(path):
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from None
    if not isinstance(data, dict):
        raise FlowError(f"{path} holds no metrics")
    return data


def figures(work):
    """setup_slack_ns, hold_slack_ns and route_violations of the flow run under work."""
    work = Path(work)
    try:
        text = (work / CORNER_REPORT).read_text()
    except OSError as error:
        raise FlowError(f"cannot read the corner report: {error}") from None
    slacks = corner_slacks(text)
    finish = read_json(work / FINISH_METRICS)
    route = read_json(work / ROUTE_METRICS)
    result = {}
    for check in CHECKS:
        slack, corner = worst(slacks, check)
        flow_ws = metric(finish, f"finish__timing__{check}__ws", float)
        if abs(flow_ws - slack) > AGREE_NS:
            raise FlowError(f"{check}: corner report {slack} ns ({corner}) "
                            f"against the flow's metric {flow_ws} ns")
        result[f"{check}_slack_ns"] = (slack, corner)
    result["route_violations"] = metric(route, "detailedroute__route__drc_errors", int)
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except FlowError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name in ("setup_slack_ns", "hold_slack_ns"):
        slack, corner = result[name]
        print(f"{name} = {slack:.3f}")
        print(f"{name}: worst at the {corner} corner", file=sys.stderr)
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
