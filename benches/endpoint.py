#!/usr/bin/env python3
import os
import sys

CODES_FILE = "codes.txt"
RESIDUES_FILE = "residues.txt"
INPUT_COUNT = 8
DECISIONS = 10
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


def read_residues(path, count=INPUT_COUNT * DECISIONS):
    """TOP_P - TOP_N at each CMP_CLK rise of the run, in volts, from residue.inc."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise CodesError(f"cannot read {path}: {error}")
    if not lines or lines[0] != ["rise", "residue_v"]:
        raise CodesError(f"{path}: no 'rise residue_v' header")
    if len(lines) - 1 != count:
        raise CodesError(f"{path}: {len(lines) - 1} residues, expected {count}")
    residues = []
    for number, fields in enumerate(lines[1:], 1):
        try:
            if len(fields) != 2 or int(fields[0]) != number:
                raise ValueError
            residues.append(float(fields[1]))
        except ValueError:
            raise CodesError(f"{path}:{number + 1}: expected '{number} residue'")
    return residues


def positions(points, residues):
    """Input of each conversion in codes, from its code and its last two residues.

    The comparison for bit 0 is made at level C|1 and the one for bit 1 at level
    C|1 - (2 b1 - 1), where C is the code and b1 its bit 1. The difference of the two
    residues is therefore one step of the DAC at TOP, which scales the last residue:

        x = (C | 1) + r10 (2 b1 - 1) / (r9 - r10)

    The comparator's offset moves every last residue by about the same voltage, so
    the fractions r10 / step may sit several steps from zero with mismatch. They
    must lie within 1.5 steps of their common centre.
    """
    if len(residues) != len(points) * DECISIONS:
        raise CodesError(f"{len(residues)} residues for {len(points)} conversions")
    fractions = []
    for index, (_, code) in enumerate(points):
        r9, r10 = residues[index * DECISIONS + DECISIONS - 2:index * DECISIONS + DECISIONS]
        sign = 1 if code & 2 else -1
        step = (r9 - r10) * sign
        if step <= 0:
            raise CodesError(f"input {index}: the last two residues ({r9:.6g}, {r10:.6g} V) "
                             f"do not fit code {code}")
        fractions.append(r10 / step)

    # SPREAD ABOUT THE COMMON OFFSET
    centre = (max(fractions) + min(fractions)) / 2
    for index, fraction in enumerate(fractions):
        if not -1.5 < fraction - centre < 1.5:
            raise CodesError(f"input {index}: last residue is {fraction - centre:.2f} steps "
                             f"from the centre of all eight ({centre:.2f})")
    return [(code | 1) + fraction for (_, code), fraction in zip(points, fractions)]


def position_inl(points, places):
    """INL of each precise position against the line through the first and last."""
    (v_first, _), (v_last, _) = points[0], points[-1]
    slope = (places[-1] - places[0]) / (v_last - v_first)
    return [place - (places[0] + slope * (vin - v_first)) for (vin, _), place in zip(points, places)]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    try:
        points = read_codes(os.path.join(folder, CODES_FILE))
        residues = read_residues(os.path.join(folder, RESIDUES_FILE))
    except CodesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in endpoint_figures(points, vref).items():
        print(f"{name} = {value:.4f}")

    # PRECISE POSITIONS
    # Residues that do not fit their codes are a converter fault, not a bench
    # fault. The code figures stand, and the rows on the positions get no value.
    # The message must not read as a bench error, which would void the codes too.
    try:
        places = positions(points, residues)
    except CodesError as reason:
        print(f"no input positions: {reason}", file=sys.stderr)
        return 0
    inl = position_inl(points, places)
    for index, (place, error) in enumerate(zip(places, inl)):
        print(f"position_{index} = {place:.4f}")
        print(f"inl_{index}_lsb = {error:.4f}")
    print(f"inl_inputs_max_lsb = {max(abs(error) for error in inl):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
