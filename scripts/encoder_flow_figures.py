#!/usr/bin/env python3
# Encoder flow figures
import json
import math
import re
import sys

CORNERS = ["slow", "fast"]
CHECKS = ["max_delay/setup", "min_delay/hold"]
CLOCK = "clk"
DRC_METRIC = "detailedroute__route__drc_errors"
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
ENDPOINT = re.compile(r"^(\S+)(?: \([^)]*\))?\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
TOLERANCE = 0.002


class BadReport(Exception):
    pass


def read_text(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise BadReport(f"cannot read {path}: {error.strerror}")


def check_endpoint(path, number, check, match):
    required, actual, slack = (float(match.group(index)) for index in (2, 3, 4))
    # Setup slack is required minus arrival, hold slack the reverse
    expected = required - actual if check == CHECKS[0] else actual - required
    if abs(expected - slack) > TOLERANCE:
        raise BadReport(f"{path}:{number}: slack {slack} does not follow from {required} and {actual}")
    if (match.group(5) == "MET") != (slack >= 0):
        raise BadReport(f"{path}:{number}: slack {slack} is marked {match.group(5)}")
    return slack


def read_timing(path):
    # Collect the worst slack of each check at each corner, and the endpoints of each group
    worst = {}
    endpoints = {}
    corner = None
    group = None
    for number, raw in enumerate(read_text(path).splitlines(), start=1):
        line = raw.strip()
        if not line or set(line) == {"-"} or line.startswith("Endpoint") or line.startswith("Required"):
            continue
        if line.startswith("corner "):
            corner = line.split(None, 1)[1]
            if corner not in CORNERS:
                raise BadReport(f"{path}:{number}: unknown corner {corner}")
            if any(key[0] == corner for key in endpoints):
                raise BadReport(f"{path}:{number}: corner {corner} appears twice")
            group = None
            continue
        header = GROUP.match(line)
        if header:
            if corner is None:
                raise BadReport(f"{path}:{number}: a path group before any corner")
            group = (corner, header.group(1), header.group(2))
            endpoints.setdefault(group, 0)
            continue
        endpoint = ENDPOINT.match(line)
        if endpoint and group is not None:
            slack = check_endpoint(path, number, group[1], endpoint)
            key = group[:2]
            worst[key] = min(worst.get(key, math.inf), slack)
            endpoints[group] += 1
            continue
        raise BadReport(f"{path}:{number}: cannot parse '{line}'")

    for group, count in endpoints.items():
        if count == 0:
            raise BadReport(f"{path}: group {group[2]} of {group[1]} at the {group[0]} corner lists no path")
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check, CLOCK) not in endpoints:
                raise BadReport(f"{path}: no {check} paths of {CLOCK} at the {corner} corner")
    return worst


def read_violations(report_path, metrics_path):
    # Count the router's violations and check the count against its own metric
    text = read_text(report_path)
    listed = len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))
    if text.strip() and listed == 0:
        raise BadReport(f"{report_path}: holds text but no violation")
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise BadReport(f"{metrics_path}: not JSON ({error.msg})")
    counted = metrics.get(DRC_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(counted, int) or isinstance(counted, bool) or counted < 0:
        raise BadReport(f"{metrics_path}: no count in {DRC_METRIC}")
    if counted != listed:
        raise BadReport(f"{metrics_path} counts {counted} violations, {report_path} lists {listed}")
    return counted


def main(arguments):
    if len(arguments) != 4:
        print("usage: encoder_flow_figures.py TIMING_REPORT DRC_REPORT ROUTE_METRICS", file=sys.stderr)
        return 2
    timing_path, report_path, metrics_path = arguments[1:]
    try:
        worst = read_timing(timing_path)
        violations = read_violations(report_path, metrics_path)
    except BadReport as error:
        print(f"encoder_flow_figures: {error}", file=sys.stderr)
        return 1

    setup, hold = (min(worst[corner, check] for corner in CORNERS) for check in CHECKS)
    for corner in CORNERS:
        print(f"{corner} corner: setup slack {worst[corner, CHECKS[0]]:.4f} ns,"
              f" hold slack {worst[corner, CHECKS[1]]:.4f} ns")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
