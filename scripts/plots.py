#!/usr/bin/env python3
import csv
import os
import re
import sys

import matplotlib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import endpoint  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
DPI = 100
FIGURE = (6.4, 3.6)


class PlotError(Exception):
    pass


def read_rows(path, columns, blank=()):
    if not os.path.isfile(path):
        raise PlotError(f"missing {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise PlotError(f"{path} holds no rows")
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        raise PlotError(f"{path} lacks the columns {', '.join(missing)}")
    try:
        return [{name: float("nan") if name in blank and row[name] == "" else float(row[name])
                 for name in columns} for row in rows]
    except (TypeError, ValueError):
        raise PlotError(f"{path} holds a value that is not a number")


def read_figures(path):
    if not os.path.isfile(path):
        raise PlotError(f"missing {path}")
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def save(figure, folder, name):
    path = os.path.join(folder, name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# DNL AND INL
# The last code has no width, so its DNL is blank
def plot_linearity(spec, folder):
    figure, (dnl_axis, inl_axis) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for corner in CORNERS:
        rows = read_rows(os.path.join(spec, "model", corner, "linearity.csv"), ("code", "dnl_lsb", "inl_lsb"),
                         blank=("dnl_lsb",))
        codes = [row["code"] for row in rows]
        dnl_axis.plot(codes, [row["dnl_lsb"] for row in rows], lw=0.7, color=COLOURS[corner], label=corner)
        inl_axis.plot(codes, [row["inl_lsb"] for row in rows], lw=0.9, color=COLOURS[corner], label=corner)
    dnl_axis.set_ylabel("DNL (LSB)")
    inl_axis.set_ylabel("INL (LSB)")
    inl_axis.set_xlabel("code")
    inl_axis.set_xlim(0, 1023)
    dnl_axis.legend(fontsize=8, ncol=3)
    dnl_axis.set_title("Model with extracted parameters, systematic, endpoint line", fontsize=9)
    for axis in (dnl_axis, inl_axis):
        axis.grid(alpha=0.3)
    save(figure, folder, "linearity.png")


# MISMATCH
def plot_mismatch(spec, folder):
    path = os.path.join(spec, "model", "tt", "mismatch_max_dnl.csv")
    values = [row["max_dnl_lsb"] for row in read_rows(path, ("max_dnl_lsb",))]
    mean = sum(values) / len(values)
    sigma = (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5
    figure, axis = plt.subplots(figsize=FIGURE)
    axis.hist(values, bins=40, color="tab:blue", alpha=0.8)
    axis.axvline(mean + 3 * sigma, color="k", ls="--", label=f"mean + 3 sigma = {mean + 3 * sigma:.3f} LSB")
    axis.axvline(1.0, color="tab:red", label="limit 1 LSB")
    axis.set_xlabel("max |DNL| (LSB)")
    axis.set_ylabel("arrays")
    axis.set_title(f"Model, {len(values)} arrays with cap_cmim mismatch, tt", fontsize=9)
    axis.legend(fontsize=8)
    save(figure, folder, "mismatch_dnl.png")


# EIGHT INPUTS
def plot_transfer(spec, folder):
    figure, (code_axis, error_axis) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True,
                                                   gridspec_kw={"height_ratios": [2, 1]})
    for corner in CORNERS:
        try:
            points = endpoint.read_codes(os.path.join(spec, "adc_dc", corner, "codes.txt"))
        except endpoint.CodesError as error:
            raise PlotError(str(error))
        inputs = [vin for vin, _ in points]
        codes = [code for _, code in points]
        slope = (codes[-1] - codes[0]) / (inputs[-1] - inputs[0])
        errors = [code - (codes[0] + slope * (vin - inputs[0])) for vin, code in points]
        code_axis.plot(inputs, codes, "o-", ms=4, color=COLOURS[corner], label=corner)
        error_axis.plot(inputs, errors, "o-", ms=4, color=COLOURS[corner], label=corner)
    code_axis.set_ylabel("code")
    code_axis.set_title("Transistor converter, drawn blocks extracted, eight DC inputs", fontsize=9)
    code_axis.legend(fontsize=8)
    error_axis.set_ylabel("from endpoint line (LSB)")
    error_axis.set_xlabel("VINP - VINN (V)")
    for axis in (code_axis, error_axis):
        axis.grid(alpha=0.3)
    save(figure, folder, "transfer.png")


# POWER
def plot_power(spec, folder):
    path = os.path.join(spec, "adc_power", "tt", "run.log")
    figures = read_figures(path)
    parts = (("VREF", "vref_power_uw"), ("VDD, analog", "vdd_analog_power_uw"), ("VDD, controller", "logic_power_uw"))
    missing = [name for _, name in parts + (("total", "power_uw"),) if name not in figures]
    if missing:
        raise PlotError(f"{path} prints no {', '.join(missing)}")
    figure, axis = plt.subplots(figsize=FIGURE)
    labels = [label for label, _ in parts]
    values = [figures[name] for _, name in parts]
    bars = axis.barh(labels, values, color=["tab:orange", "tab:blue", "tab:green"])
    axis.bar_label(bars, fmt="%.1f uW", fontsize=8)
    axis.set_xlabel("power (uW)")
    axis.set_title(f"Transistors at tt, 2 MS/s, one conversion: {figures['power_uw']:.1f} uW in all", fontsize=9)
    axis.set_xlim(0, max(values) * 1.3)
    save(figure, folder, "power.png")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py SIGNOFF_RUN_FOLDER OUT_FOLDER")
    run, folder = sys.argv[1:]
    spec = os.path.join(run, "spec")
    os.makedirs(folder, exist_ok=True)
    try:
        plot_linearity(spec, folder)
        plot_mismatch(spec, folder)
        plot_transfer(spec, folder)
        plot_power(spec, folder)
    except PlotError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
