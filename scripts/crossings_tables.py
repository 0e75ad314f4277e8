#!/usr/bin/env python3
"""Markdown tables of a `make crossings` log: one line a row, then each bench's
figures at the four crossings. Every line that names a bench or a row must parse."""
import re
import sys

BENCH = re.compile(r"^(\w+) (\w+)( vdd=[\d.]+)?: (.*)$")
ROW = re.compile(r"^row (\w+), (met|missed) on the (schematic|extracted layout): (\S+) ?(.*?) "
                 r"\((.*?)\) at (.*?); \d+ values from (\S+) to (\S+)(, \d+ outside)?$")
SKIP = ("signoff sim", "\t", "Not a sign-off")


def tables(text):
    rows, benches = [], {}
    for line in text.splitlines():
        if not line.strip() or line.startswith(SKIP):
            continue
        if line.startswith("row "):
            match = ROW.match(line)
            if not match:
                raise ValueError(f"unparsed row line: {line}")
            name, status, _, value, unit, limit, where, low, high, _ = match.groups()
            rows.append(f"| {name} | {limit} | {value} {unit} | {where} | {low} to {high} | {status} |")
            continue
        match = BENCH.match(line)
        if not match:
            raise ValueError(f"unparsed line: {line}")
        bench, corner, at, figures = match.groups()
        if at:
            continue  # the supply ends of a row with `at` appear in its row line
        pairs = [item.split("=", 1) for item in figures.split(", ")]
        if any(len(pair) != 2 for pair in pairs):
            raise ValueError(f"a run printed no figures: {line}")
        benches.setdefault(bench, []).append((corner, dict(pairs)))
    if not rows or not benches:
        raise ValueError("no row or bench lines in the log")
    out = ["| row | limit | worst | where | range over the runs | status |", "|---|---|---|---|---|---|"]
    out += rows
    for bench, runs in benches.items():
        out += ["", f"### `{bench}`", ""]
        out.append("| figure | " + " | ".join(corner for corner, _ in runs) + " |")
        out.append("|---|" + "---|" * len(runs))
        for key in runs[0][1]:
            out.append(f"| {key} | " + " | ".join(figures.get(key, "") for _, figures in runs) + " |")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: crossings_tables.py LOG")
    try:
        sys.stdout.write(tables(open(sys.argv[1]).read()))
    except (OSError, ValueError) as error:
        sys.exit(f"error: {error}")
