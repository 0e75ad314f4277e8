#!/usr/bin/env python3
import re
import statistics
import sys
from pathlib import Path

FIGURES = {
    "adc_dc": ["max_error_lsb", "offset_lsb", "gain_error_pct", "sampled_error_lsb", "residue_min_lsb",
               "inl_inputs_max_lsb"],
    "comparator": ["offset_mv"],
}
OFFSET_BUDGET_MV = 30.0
LINE = re.compile(r"^(\w+) = (\S+)$")


class SummaryError(Exception):
    pass


def read_figures(folder):
    figures = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.exists():
            continue
        for line in path.read_text().splitlines():
            match = LINE.match(line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise SummaryError(f"{path}: unreadable value in '{line.strip()}'")
    return figures


def collect(spec_folder, bench):
    samples = sorted((spec_folder / bench).glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise SummaryError(f"no mismatch samples of {bench} under {spec_folder}")
    table = {name: [] for name in FIGURES[bench]}
    table["sample"] = []
    for folder in samples:
        table["sample"].append(int(folder.name.rsplit("_", 1)[1]))
        figures = read_figures(folder)
        for name in FIGURES[bench]:
            if name not in figures:
                raise SummaryError(f"{folder}: no {name}")
            table[name].append(figures[name])
    return len(samples), table


def row(name, values):
    mean = statistics.mean(values)
    sigma = statistics.stdev(values) if len(values) > 1 else 0.0
    return f"| {name} | {mean:.3f} | {sigma:.3f} | {min(values):.3f} | {max(values):.3f} |"


def main():
    if len(sys.argv) != 2:
        print("usage: mismatch_summary.py MISMATCH_SPEC_FOLDER", file=sys.stderr)
        return 2
    spec_folder = Path(sys.argv[1])
    try:
        lines = ["| figure | mean | sigma | least | greatest |", "|---|---|---|---|---|"]
        counts = {}
        per_sample = []
        for bench in FIGURES:
            counts[bench], table = collect(spec_folder, bench)
            lines += [row(f"{bench}.{name}", table[name]) for name in FIGURES[bench]]
            per_sample += ["", f"| {bench} sample | " + " | ".join(FIGURES[bench]) + " |",
                           "|---|" + "---|" * len(FIGURES[bench])]
            for index, sample in enumerate(table["sample"]):
                per_sample.append(f"| {sample} | " + " | ".join(f"{table[name][index]:g}" for name in FIGURES[bench]) + " |")
            if bench == "comparator":
                offsets = table["offset_mv"]
                three_sigma = abs(statistics.mean(offsets)) + 3 * statistics.stdev(offsets)
    except SummaryError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print()
    print(f"samples: adc_dc {counts['adc_dc']}, comparator {counts['comparator']}")
    print(f"comparator offset |mean| + 3 sigma = {three_sigma:.2f} mV against the {OFFSET_BUDGET_MV:g} mV budget")
    print("\n".join(per_sample))
    return 0


if __name__ == "__main__":
    sys.exit(main())
