#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_figures.py  routing and timing figures of an ORFS run
# ----------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_LINE = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)$")


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"{path}: missing")
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})")
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def metric_count(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}: {key} missing or not a count ({value!r})")
    return value


def drc_report_count(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise FlowError(f"{path}: missing")
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def corner_slacks(path, corners=CORNERS):
    """{(corner, check): slack in ns} from the corner report of corner_slack.tcl."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise FlowError(f"{path}: missing")
    found = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FlowError(f"{path}:{number}: unreadable line {line!r}")
        corner, check, text = match.groups()
        if corner not in corners or check not in CHECKS:
            raise FlowError(f"{path}:{number}: unknown corner or check {line!r}")
        try:
            slack = float(text)
        except ValueError:
            raise FlowError(f"{path}:{number}: slack {text!r} is not a number")
        # OpenSTA gives about 1e30 where no path is constrained
        if not math.isfinite(slack) or abs(slack) >= 1e20:
            raise FlowError(f"{path}:{number}: no constrained path ({text})")
        if (corner, check) in found:
            raise FlowError(f"{path}:{number}: {corner} {check} given twice")
        found[(corner, check)] = slack
    for corner in corners:
        for check in CHECKS:
            if (corner, check) not in found:
                raise FlowError(f"{path}: no {check} slack at {corner}")
    return found


def worst_slack(slacks, check):
    return min(value for (corner, kind), value in slacks.items() if kind == check)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(work, platform, design, variant="base"):
    logs = Path(work) / "logs" / platform / design / variant
    reports = Path(work) / "reports" / platform / design / variant

    route_json = logs / "5_2_route.json"
    metrics = read_metrics(route_json)
    drc = metric_count(metrics, "detailedroute__route__drc_errors", route_json)
    listed = drc_report_count(reports / "5_route_drc.rpt")
    if listed != drc:
        raise FlowError(f"{route_json}: {drc} routing violations, but the report lists {listed}")
    antenna = metric_count(metrics, "detailedroute__antenna__violating__nets", route_json)

    slacks = corner_slacks(reports / "6_corner_slack.rpt")
    return {
        "drc_violations": drc,
        "antenna_violations": antenna,
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("work", help="the flow's WORK_HOME")
    parser.add_argument("--platform", default="ihp-sg13g2")
    parser.add_argument("--design", default="urbal_seq")
    args = parser.parse_args(argv)
    try:
        found = figures(args.work, args.platform, args.design)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"drc_violations = {found['drc_violations']}")
    print(f"antenna_violations = {found['antenna_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
