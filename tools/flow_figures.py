#!/usr/bin/env python3
"""Worst routing and timing figures of a flow run, from the router's metrics and one timing report per corner."""

import argparse
import json
import math
import sys

KEYS = ("corner", "setup_slack_ns", "hold_slack_ns")
ROUTE_KEY = "detailedroute__route__drc_errors"


class FigureError(Exception):
    pass


def read_route(path):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise FigureError(f"{path}: {error}")
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise FigureError(f"{path}: no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FigureError(f"{path}: {ROUTE_KEY} is {count!r}, not a count")
    return count


def read_timing(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FigureError(f"{path}: {error}")
    found = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 or words[0] not in KEYS:
            raise FigureError(f"{path}:{number}: unread line {line!r}")
        if words[0] in found:
            raise FigureError(f"{path}:{number}: {words[0]} given twice")
        found[words[0]] = words[1]
    missing = [key for key in KEYS if key not in found]
    if missing:
        raise FigureError(f"{path}: missing {', '.join(missing)}")
    report = {"corner": found["corner"]}
    for key in KEYS[1:]:
        try:
            value = float(found[key])
        except ValueError:
            raise FigureError(f"{path}: {key} is {found[key]!r}")
        # an unconstrained design reports an infinite slack
        if not math.isfinite(value):
            raise FigureError(f"{path}: {key} is {found[key]!r}")
        report[key] = value
    return report


def worst(reports, corners):
    names = [report["corner"] for report in reports]
    if sorted(names) != sorted(corners):
        raise FigureError(f"corners {', '.join(names)} given, {', '.join(corners)} wanted once each")
    figures = {}
    for key in KEYS[1:]:
        least = min(reports, key=lambda report: report[key])
        figures[key] = (least[key], least["corner"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="metrics JSON of the detailed route step")
    parser.add_argument("--corners", default="slow,fast", help="corners wanted, comma separated")
    parser.add_argument("timing", nargs="+", help="timing report of one corner")
    args = parser.parse_args(argv)
    try:
        violations = read_route(args.route)
        figures = worst([read_timing(path) for path in args.timing], args.corners.split(","))
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    for key, (value, corner) in figures.items():
        print(f"{key} = {value:.3f}")
    setup, hold = (figures[key][1] for key in KEYS[1:])
    print(f"note: worst setup slack at the {setup} corner, worst hold slack at the {hold} corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
