"""The flow's figures from its timing reports (flow/sta.tcl, one a corner) and its routing metrics.

Usage: figures.py STA_REPORT [STA_REPORT ...] ROUTE_JSON
"""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
ROUTE_KEY = "detailedroute__route__drc_errors"
CORNER_LINE = re.compile(r"^corner (\w+), \S+$")
SLACK_LINE = re.compile(r"^(setup_slack_ns|hold_slack_ns) (\S+)$")

# OpenSTA reports a slack of about 1e30 where no constrained path ends.
UNCONSTRAINED_NS = 1e6


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no report {path}")
    return path.read_text(errors="replace")


def corner_slacks(path):
    """Corner name and its setup and hold slack (ns) from one report of flow/sta.tcl."""
    corner = None
    slacks = {}
    for line in read_text(path).splitlines():
        line = line.strip()
        match = CORNER_LINE.match(line)
        if match:
            if corner is not None:
                raise ReportError(f"{path}: two corner lines")
            corner = match[1]
            continue
        match = SLACK_LINE.match(line)
        if match:
            name, text = match[1], match[2]
            if name in slacks:
                raise ReportError(f"{path}: {name} given twice")
            try:
                value = float(text)
            except ValueError:
                raise ReportError(f"{path}: {name} is not a number: {text!r}") from None
            if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
                raise ReportError(f"{path}: {name} = {text}, no constrained path")
            slacks[name] = value
    if corner is None:
        raise ReportError(f"{path}: no corner line")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in slacks:
            raise ReportError(f"{path}: no {name} line")
    return corner, slacks


def route_violations(path):
    """Violations left by detailed routing, from the flow's metrics of that step."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise ReportError(f"{path}: no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{path}: {ROUTE_KEY} is not a count: {count!r}")
    return count


def figures(sta_reports, route_json):
    by_corner = {}
    for path in sta_reports:
        corner, slacks = corner_slacks(path)
        if corner in by_corner:
            raise ReportError(f"corner {corner} reported twice")
        by_corner[corner] = slacks
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise ReportError(f"no report of corner {', '.join(missing)}")
    return {
        "setup_slack_ns": min(s["setup_slack_ns"] for s in by_corner.values()),
        "hold_slack_ns": min(s["hold_slack_ns"] for s in by_corner.values()),
        "route_violations": route_violations(route_json),
    }


def main(arguments):
    if len(arguments) < 2:
        print("usage: figures.py STA_REPORT [STA_REPORT ...] ROUTE_JSON", file=sys.stderr)
        return 2
    try:
        values = figures(arguments[:-1], arguments[-1])
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"route_violations = {values['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
