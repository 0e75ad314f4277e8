#!/usr/bin/env python3
import os
import sys

CODES_FILE = "codes.txt"
INPUT_COUNT = 8
FULL_SCALE_CODES = 1024
OUTER_EXPECTED = (57, 967)  # codes of -0.85 V and +0.85 V with the expected top-plate gain
FOLDED_ERROR = FULL_SCALE_CODES


class CodesError(Exception):
    pass


def read_codes(path, count=INPUT_COUNT):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise CodesError(f"cannot read {path}: {error}")
    if len(lines) != count:
        raise CodesError(f"{path}: {len(lines)} records, expected {count}")

    points = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != 2:
            raise CodesError(f"{path}:{number}: expected 'input code'")
        try:
            vin, code = float(fields[0]), float(fields[1])
        except ValueError:
            raise CodesError(f"{path}:{number}: not a number")
        if code != int(code) or not 0 <= code < FULL_SCALE_CODES:
            raise CodesError(f"{path}:{number}: code {fields[1]} out of range")
        points.append((vin, int(code)))

    inputs = [vin for vin, _ in points]
    if inputs != sorted(inputs) or len(set(inputs)) != count:
        raise CodesError(f"{path}: inputs must rise strictly")
    return points


def endpoint_figures(points, vref=1.0):
    (v_first, c_first), (v_last, c_last) = points[0], points[-1]
    slope = (c_last - c_first) / (v_last - v_first)

    # ENDPOINT LINE
    max_error = max(abs(code - (c_first + slope * (vin - v_first))) for vin, code in points)

    # OUTER CODES
    outer = max(abs(c_first - OUTER_EXPECTED[0]), abs(c_last - OUTER_EXPECTED[1]))
    if c_last <= c_first:
        outer = FOLDED_ERROR

    # OFFSET AND GAIN
    # The ideal transfer puts the 511/512 step at 0 V, so code 511.5 there
    ideal_slope = FULL_SCALE_CODES / (2 * vref)
    offset = c_first + slope * (0.0 - v_first) - (FULL_SCALE_CODES / 2 - 0.5)
    gain_error = (slope / ideal_slope - 1) * 100

    return {
        "max_error_lsb": max_error,
        "outer_code_error_lsb": outer,
        "offset_lsb": offset,
        "gain_error_pct": gain_error,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    try:
        points = read_codes(os.path.join(folder, CODES_FILE))
    except CodesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in endpoint_figures(points, vref).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
