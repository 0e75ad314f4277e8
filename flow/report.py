#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys

TIMER_KEYS = ("setup_slack_ns", "hold_slack_ns")
TIMER_LINE = re.compile(r"^timer (\w+) (\S+)\s*$", re.M)
VIOLATIONS_LINE = re.compile(r"Number of violations = (\d+)\.")
ROUTE_DONE = "Complete detail routing."
JSON_KEY = "detailedroute__route__drc_errors"

# OpenSTA gives 1e30 as the slack of a check that has no constrained path
LARGEST_SLACK_NS = 1e3


class ReportError(Exception):
    pass


def parse_timer(text):
    if re.search(r"^\[ERROR|^Error", text, re.M):
        raise ReportError("the timer reported an error")
    if not re.search(r"^timer done\s*$", text, re.M):
        raise ReportError("the timer log ends early")
    slack = {}
    for key, value in TIMER_LINE.findall(text):
        if key not in TIMER_KEYS:
            raise ReportError(f"unknown timer figure {key}")
        if key in slack:
            raise ReportError(f"{key} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{key} is not a number: {value}") from None
        if not math.isfinite(number) or abs(number) > LARGEST_SLACK_NS:
            raise ReportError(f"{key} = {value}, so no path is constrained")
        slack[key] = number
    missing = [key for key in TIMER_KEYS if key not in slack]
    if missing:
        raise ReportError(f"the timer log has no {', '.join(missing)}")
    return slack


def parse_route_log(text):
    if ROUTE_DONE not in text:
        raise ReportError("the detailed route log does not finish")
    counts = VIOLATIONS_LINE.findall(text[:text.rindex(ROUTE_DONE)])
    if not counts:
        raise ReportError("the detailed route log has no violation count")
    return int(counts[-1])


def parse_route_json(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"the route metrics are not JSON: {error}") from None
    value = metrics.get(JSON_KEY) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"the route metrics have no count {JSON_KEY}")
    return value


def route_violations(log_text, json_text=None):
    # Both counts are read where both exist, and the larger one is kept
    counts = [parse_route_log(log_text)]
    if json_text is not None:
        counts.append(parse_route_json(json_text))
    return max(counts)


def figures(slow_text, fast_text, log_text, json_text=None):
    lines = []
    for corner, text in (("slow", slow_text), ("fast", fast_text)):
        slack = parse_timer(text)
        lines.append(f"setup_slack_{corner}_ns = {slack['setup_slack_ns']:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {slack['hold_slack_ns']:.4f}")
    lines.append(f"route_violations = {route_violations(log_text, json_text)}")
    return lines


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--route-json")
    args = parser.parse_args()
    try:
        json_text = read(args.route_json) if args.route_json else None
        lines = figures(read(args.slow), read(args.fast), read(args.route_log), json_text)
    except ReportError as error:
        sys.exit(f"flow report: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
