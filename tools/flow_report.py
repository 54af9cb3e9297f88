#!/usr/bin/env python3
"""Counter flow figures."""

import argparse
import json
import math
import re
import sys
from pathlib import Path


class ReportError(RuntimeError):
    pass


WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.MULTILINE)
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ROUTE_METRIC = "detailedroute__route__drc_errors"


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: not found")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"{path}: empty")
    return text


def corner_slacks(text, name="report"):
    """Worst setup and hold slack in ns from one OpenSTA session's log."""
    for line in text.splitlines():
        if line.startswith(("Warning", "Error")):
            raise ReportError(f"{name}: {line.strip()}")
    found = {}
    for side, value in WORST_SLACK.findall(text):
        if side in found:
            raise ReportError(f"{name}: worst {side} slack given twice")
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"{name}: worst {side} slack '{value}' is not a number") from None
        # OpenSTA prints INF where no path is timed
        if not math.isfinite(slack):
            raise ReportError(f"{name}: worst {side} slack '{value}' times no path")
        found[side] = slack
    for side in ("max", "min"):
        if side not in found:
            raise ReportError(f"{name}: no worst {side} slack")
    return found["max"], found["min"]


def worst_corner(slacks):
    """(corner, slack) with the least slack from a corner -> slack mapping."""
    if not slacks:
        raise ReportError("no corners timed")
    corner = min(slacks, key=lambda name: slacks[name])
    return corner, slacks[corner]


def route_log_violations(text, name="route log"):
    """Violations after the detailed router's last iteration."""
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise ReportError(f"{name}: no violation count")
    if ROUTE_DONE not in text:
        raise ReportError(f"{name}: the detailed router did not finish")
    try:
        return int(counts[-1])
    except ValueError:
        raise ReportError(f"{name}: violation count '{counts[-1]}' is not a whole number") from None


def route_metric_violations(text, name="route metrics"):
    """Violations recorded in the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{name}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise ReportError(f"{name}: no {ROUTE_METRIC}")
    value = metrics[ROUTE_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{name}: {ROUTE_METRIC} '{value}' is not a count")
    return value


def route_violations(log_text, metrics_text):
    """Violation count, which the log and the metrics must agree on."""
    from_log = route_log_violations(log_text)
    from_metrics = route_metric_violations(metrics_text)
    if from_log != from_metrics:
        raise ReportError(f"route log gives {from_log} violations, metrics give {from_metrics}")
    return from_log


def figures(sta_reports, route_log, route_metrics):
    """Figure name -> value, with per-corner slacks reported on stderr."""
    setup = {}
    hold = {}
    for corner, path in sta_reports.items():
        setup[corner], hold[corner] = corner_slacks(read_text(path), str(path))
        print(f"flow_report: {corner}: setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns",
              file=sys.stderr)
    violations = route_violations(read_text(route_log), read_text(route_metrics))
    return {
        "setup_slack_ns": worst_corner(setup)[1],
        "hold_slack_ns": worst_corner(hold)[1],
        "route_violations": violations,
    }


def corner_path(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER=PATH")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the routed counter's slack and router figures.")
    parser.add_argument("--sta", type=corner_path, action="append", required=True, metavar="CORNER=PATH",
                        help="OpenSTA log of one corner")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--route-metrics", required=True)
    args = parser.parse_args(argv)
    try:
        reports = dict(args.sta)
        if len(reports) != len(args.sta):
            raise ReportError("a corner is given twice")
        values = figures(reports, args.route_log, args.route_metrics)
    except ReportError as error:
        print(f"flow_report: error: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"route_violations = {values['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
