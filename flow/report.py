#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys

TIMER_KEYS = ("setup_slack_ns", "hold_slack_ns")
GATING_KEYS = ("gating_setup_slack_ns", "gating_hold_slack_ns")
TIMER_LINE = re.compile(r"^timer (\w+) (\S+)\s*$", re.M)
SETUP_BLOCK = re.compile(r"^timer check_setup begin\s*$(.*?)^timer check_setup end\s*$", re.M | re.S)
SETUP_WARNING = re.compile(r"^Warning: There (?:is|are) (\d+) (.+)\.$")
VIOLATIONS_LINE = re.compile(r"Number of violations = (\d+)\.")
ROUTE_DONE = "Complete detail routing."
JSON_KEY = "detailedroute__route__drc_errors"

# The latch clock leaves the block as a gated clock, and no output delay applies to it
ALLOWED_UNCONSTRAINED = ("cmp_clk",)

# OpenSTA gives 1e30 as the slack of a check that has no constrained path
LARGEST_SLACK_NS = 1e3


class ReportError(Exception):
    pass


def number(key, value):
    try:
        result = float(value)
    except ValueError:
        raise ReportError(f"{key} is not a number: {value}") from None
    if not math.isfinite(result) or abs(result) > LARGEST_SLACK_NS:
        raise ReportError(f"{key} = {value}, so no path is constrained")
    return result


def parse_check_setup(text):
    """Names that check_setup lists under any warning, less the allowed ports."""
    blocks = SETUP_BLOCK.findall(text)
    if len(blocks) != 1:
        raise ReportError("the timer log has no single check_setup block")
    names = []
    lines = [line for line in blocks[0].splitlines() if line.strip()]
    position = 0
    while position < len(lines):
        warning = SETUP_WARNING.match(lines[position].strip())
        if not warning:
            raise ReportError(f"unread check_setup line: {lines[position].strip()}")
        count = int(warning.group(1))
        listed = lines[position + 1:position + 1 + count]
        if len(listed) != count or any(not line[:1].isspace() for line in listed):
            raise ReportError(f"check_setup lists fewer than {count} {warning.group(2)}")
        names += [line.strip() for line in listed]
        position += 1 + count
    return sorted({name for name in names if name not in ALLOWED_UNCONSTRAINED})


def parse_timer(text):
    if re.search(r"^\[ERROR|^Error", text, re.M):
        raise ReportError("the timer reported an error")
    if not re.search(r"^timer done\s*$", text, re.M):
        raise ReportError("the timer log ends early")
    slack = {}
    gating = {key: [] for key in GATING_KEYS}
    untimed = []
    gate_count = None
    for key, value in TIMER_LINE.findall(text):
        if key in ("check_setup", "done"):
            continue
        if key == "clock_gate_cells":
            if gate_count is not None or not value.isdigit():
                raise ReportError(f"clock_gate_cells = {value}")
            gate_count = int(value)
        elif key == "gating_untimed":
            untimed.append(value)
        elif key in GATING_KEYS:
            gating[key].append(number(key, value))
        elif key in TIMER_KEYS:
            if key in slack:
                raise ReportError(f"{key} printed twice")
            slack[key] = number(key, value)
        else:
            raise ReportError(f"unknown timer figure {key}")
    missing = [key for key in TIMER_KEYS if key not in slack]
    if gate_count is None:
        missing.append("clock_gate_cells")
    if missing:
        raise ReportError(f"the timer log has no {', '.join(missing)}")
    for key in GATING_KEYS:
        if len(gating[key]) + len(untimed) < gate_count:
            raise ReportError(f"the timer log has {len(gating[key])} {key} for {gate_count} clock gates")
        if gating[key]:
            slack[key] = min(gating[key])
    slack["clock_gate_cells"] = gate_count
    slack["unconstrained"] = sorted(set(parse_check_setup(text)) | set(untimed))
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
    gate_counts = []
    unconstrained = set()
    for corner, text in (("slow", slow_text), ("fast", fast_text)):
        slack = parse_timer(text)
        lines.append(f"setup_slack_{corner}_ns = {slack['setup_slack_ns']:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {slack['hold_slack_ns']:.4f}")
        if all(key in slack for key in GATING_KEYS):
            lines.append(f"gating_setup_slack_{corner}_ns = {slack['gating_setup_slack_ns']:.4f}")
            lines.append(f"gating_hold_slack_{corner}_ns = {slack['gating_hold_slack_ns']:.4f}")
            worst = min(slack[key] for key in GATING_KEYS)
            lines.append(f"gating_slack_{corner}_ns = {worst:.4f}")
        gate_counts.append(slack["clock_gate_cells"])
        unconstrained |= set(slack["unconstrained"])
    lines.append(f"clock_gate_cells = {min(gate_counts)}")
    lines.append(f"unconstrained_endpoints = {len(unconstrained)}")
    lines.append(f"route_violations = {route_violations(log_text, json_text)}")
    return lines, sorted(unconstrained)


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
        lines, unconstrained = figures(read(args.slow), read(args.fast), read(args.route_log), json_text)
    except ReportError as error:
        sys.exit(f"flow report: {error}")
    for name in unconstrained:
        print(f"flow report: unconstrained endpoint {name}", file=sys.stderr)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
