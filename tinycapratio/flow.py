# ----------------------------------------------------------------------------
# flow.py  routed violations and corner slacks of tcr_counter
# ----------------------------------------------------------------------------
"""Violation count and worst slacks of the routed counter.

The DRC count is read three ways, from the router's last iteration in its
log, from the entries of its DRC report and from its metrics, and the three
must agree. Antenna violations are the nets of the last check in the route
log, which must agree with the metrics. A report that is missing or holds
no such line is an error, because its count would read as zero.
"""

import argparse
import json
import math
import re
import sys

DRC_LINE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\s*$")
ANTENNA_LINE = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")

DRC_METRIC = "detailedroute__route__drc_errors"
ANTENNA_METRIC = "detailedroute__antenna__violating__nets"
CELLS_METRIC = "finish__design__instance__count__stdcell"
TAPS_METRIC = "finish__design__instance__count__class:tap_cell"
CORE_METRIC = "finish__design__core__area"

# A slack beyond this means that no path was timed
SLACK_LIMIT_NS = 1e3


class FlowError(Exception):
    """A flow report that is missing or cannot be read."""


# ----------------------------------------------------------------------------
# Reading reports
# ----------------------------------------------------------------------------

def read(path):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"{path}: cannot read ({error.strerror})") from None


def count(text, path):
    try:
        value = int(text.rstrip("."))
    except ValueError:
        raise FlowError(f"{path}: cannot read the count {text!r}") from None
    if value < 0:
        raise FlowError(f"{path}: negative count {value}")
    return value


def last_count(path, pattern, what):
    """The count on the last line of a log that matches pattern."""
    found = None
    for line in read(path).splitlines():
        match = pattern.match(line)
        if match:
            found = count(match.group(1), path)
    if found is None:
        raise FlowError(f"{path}: no line with {what}")
    return found


def read_metrics(path):
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, path, kind=int):
    if key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    if not isinstance(value, kind) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{path}: {key} is {value!r}, not a {'count' if kind is int else 'size'}")
    return value


def route_violations(route_log, drc_report, metrics_path):
    """DRC errors and antenna nets of the routed layout."""
    drc = last_count(route_log, DRC_LINE, "the router's violation count")
    antenna = last_count(route_log, ANTENNA_LINE, "the antenna check")
    listed = len(DRC_ENTRY.findall(read(drc_report)))

    metrics = read_metrics(metrics_path)
    drc_metric = metric(metrics, DRC_METRIC, metrics_path)
    antenna_metric = metric(metrics, ANTENNA_METRIC, metrics_path)

    if not drc == listed == drc_metric:
        raise FlowError(f"DRC counts disagree: {drc} in {route_log}, {listed} in {drc_report}, "
                        f"{drc_metric} in {metrics_path}")
    if antenna != antenna_metric:
        raise FlowError(f"antenna counts disagree: {antenna} in {route_log}, {antenna_metric} in {metrics_path}")
    return drc, antenna


def layout_size(metrics_path):
    """Standard cells without taps, taps, and core area in um2."""
    metrics = read_metrics(metrics_path)
    cells = metric(metrics, CELLS_METRIC, metrics_path)
    taps = metric(metrics, TAPS_METRIC, metrics_path)
    area = metric(metrics, CORE_METRIC, metrics_path, (int, float))
    if taps > cells:
        raise FlowError(f"{metrics_path}: {taps} taps among {cells} cells")
    return cells - taps, taps, float(area)


def worst_slack(timing_log, check):
    """The one worst slack of kind check (max or min) in a timing log."""
    values = []
    for line in read(timing_log).splitlines():
        match = SLACK_LINE.match(line)
        if match and match.group(1) == check:
            values.append(match.group(2))
    if len(values) != 1:
        raise FlowError(f"{timing_log}: {len(values)} lines of worst {check} slack, not one")
    try:
        slack = float(values[0])
    except ValueError:
        raise FlowError(f"{timing_log}: cannot read the slack {values[0]!r}") from None
    if not math.isfinite(slack) or abs(slack) > SLACK_LIMIT_NS:
        raise FlowError(f"{timing_log}: slack {values[0]} means no path was timed")
    return slack


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow", description=__doc__.splitlines()[0])
    parser.add_argument("--route-log", required=True, help="the flow's 5_2_route.log")
    parser.add_argument("--drc-report", required=True, help="the flow's 5_route_drc.rpt")
    parser.add_argument("--metrics", required=True, help="the flow's 5_2_route.json")
    parser.add_argument("--final-metrics", required=True, help="the flow's 6_report.json")
    parser.add_argument("--setup", required=True, help="timing log of the slow corner")
    parser.add_argument("--hold", required=True, help="timing log of the fast corner")
    options = parser.parse_args(argv)

    try:
        drc, antenna = route_violations(options.route_log, options.drc_report, options.metrics)
        cells, taps, area = layout_size(options.final_metrics)
        setup = worst_slack(options.setup, "max")
        hold = worst_slack(options.hold, "min")
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    print(f"Routed layout: {cells} cells and {taps} taps on {area:.0f} um2 of core, "
          f"{drc} DRC errors, {antenna} antenna nets")
    print(f"violations = {drc + antenna}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
