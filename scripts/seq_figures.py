"""The sequencer flow's figures from its reports.

Reads the slack report that flow/giastep_seq/slack.tcl writes after the final report (one line
"CORNER setup|hold SLACK" in ns for each corner, with the SDC's derate) and the detailed router's
metrics (logs/.../5_2_route.json), and prints, as "name = number":
  setup_slack_ns    worst setup slack over the corners
  hold_slack_ns     worst hold slack over the corners
  route_violations  DRC violations after detailed routing plus nets with antenna violations
Exits non-zero when a report is missing, a line or a value can't be read, or a corner lacks a figure.
"""
import argparse
import json
import math
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# OpenSTA reports a slack of 1e30 where no path is constrained: that is no figure
NO_PATH = 1e20
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class ReportError(Exception):
    pass


def read_slacks(path, corners=CORNERS):
    """{(corner, check): slack in ns} for every corner and check, from the slack report."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}")
    slacks = {}
    for fields in lines:
        if len(fields) != 3 or fields[1] not in CHECKS:
            raise ReportError(f"{path}: unreadable line '{' '.join(fields)}'")
        corner, check, text = fields
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}: slack '{text}' is not a number")
        if not math.isfinite(value) or abs(value) >= NO_PATH:
            raise ReportError(f"{path}: {corner} {check} slack {text} is no timed path")
        if (corner, check) in slacks:
            raise ReportError(f"{path}: {corner} {check} given twice")
        slacks[(corner, check)] = value
    missing = [f"{c} {k}" for c in corners for k in CHECKS if (c, k) not in slacks]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def read_route_violations(path):
    """DRC violations after detailed routing plus nets with antenna violations."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise ReportError(f"cannot read {path}: {error}")
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: no count under {key}")
        total += value
    return total


def figures(slack_path, route_path, corners=CORNERS):
    slacks = read_slacks(slack_path, corners)
    return {
        "setup_slack_ns": min(slacks[(c, "setup")] for c in corners),
        "hold_slack_ns": min(slacks[(c, "hold")] for c in corners),
        "route_violations": read_route_violations(route_path),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--slack", required=True, help="the flow's 6_seq_slack.rpt")
    parser.add_argument("--route", required=True, help="the flow's 5_2_route.json")
    args = parser.parse_args(argv)
    try:
        values = figures(args.slack, args.route)
    except ReportError as error:
        print(f"seq_figures: error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
