#!/usr/bin/env python3
import math
import sys

import klayout.db as db

# LAYERS (IHP SG13G2 GDS numbers)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# LATCH-UP RULE LU.b
TIE_REACH_UM = 20.0
FINE = 10  # tie distances are found on a grid of dbu / FINE

# SPACE BESIDE WIDE LINES (M1.e, Mn.e, M1.f, Mn.f, TM2.bR)
# name, layer name, layer, width above, run above, space, all in um
WIDE_RULES = [("metal1_wide_space", "Metal1", METAL1, 0.30, 1.0, 0.22)]
WIDE_RULES += [
    (f"metal{n}_wide_space", f"Metal{n}", layer, 0.39, 1.0, 0.24)
    for n, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))
]
WIDE_RULES += [
    (f"metal{n}_very_wide_space", f"Metal{n}", layer, 10.0, 10.0, 0.60)
    for n, layer in ((1, METAL1), (2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))
]
WIDE_RULES += [("topmetal2_wide_space", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0)]

SEARCH_FACTOR = 2.0  # neighbours are measured out to twice the rule
LISTED_MARKERS = 5


class LayoutError(Exception):
    pass


class Result:

    def __init__(self, name):
        self.name = name
        self.violations = 0
        self.worst_um = None
        self.notes = []

    def lines(self):
        text = [f"{self.name}: {note}" for note in self.notes]
        if self.worst_um is not None:
            text.append(f"{self.name}_worst_um = {self.worst_um:.3f}")
        text.append(f"{self.name}_violations = {self.violations}")
        return text


# LAYOUT INPUT

def load_top(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}") from None

    tops = list(layout.top_cells())
    if not tops:
        raise LayoutError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise LayoutError(f"{path} has {len(tops)} top cells ({names}), expected one")
    top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"{path} is empty (top cell {top.name} holds no shapes)")
    return layout, top


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def place(layout, box):
    centre = box.center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})"


# LU.b

def disk(radius):
    # Enough vertices that the polygon strays from the circle by under a
    # quarter of a grid step
    count = max(16, 4 * math.ceil(math.pi * math.sqrt(2 * radius) / 4))
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                 round(radius * math.sin(2 * math.pi * k / count)))
        for k in range(count)
    ])


def beyond(nplus, ties, radius):
    # Sweep the disk along every tie edge rather than taking a Minkowski sum of
    # the polygons, so ties drawn as rings keep their holes.
    brush = disk(radius)
    covered = db.Region()
    for edge in ties.edges():
        covered.insert(brush.minkowski_sum(edge, False))
    covered += ties
    return nplus - covered.merged()


def farthest(nplus, ties, start):
    low, high = 0, start
    while not beyond(nplus, ties, high).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_latchup(layout, top):
    result = Result("lu_b")
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    outside_well = flat(layout, top, NWELL) + flat(layout, top, PWELL_BLOCK)

    # N+ and tie areas, as the kit's deck derives them. N+ in a p-well
    # isolated by nBuLay is judged against every tie, as the deck does, which
    # is looser than asking for a tie inside the same p-well.
    nplus = (activ - psd - flat(layout, top, NSD_BLOCK) - outside_well).merged()
    # A tie must hold a contact, as ptap1 draws it. The kit's deck takes any
    # P+ Activ outside NWell, so this is stricter.
    ties = ((activ & psd) - outside_well).merged().interacting(flat(layout, top, CONT))

    if nplus.is_empty():
        result.notes.append("no N+ area outside a well")
        return result
    if ties.is_empty():
        result.notes.append("no substrate tie")
        result.violations = nplus.count()
        return result

    # Every part of N+ is judged. The kit's deck flags only N+ shapes with no
    # part at all within its octagon-sized ties, which is looser.
    scale = db.ICplxTrans(FINE)
    nplus = nplus.transformed(scale)
    ties = ties.transformed(scale)
    limit = to_dbu(layout, TIE_REACH_UM) * FINE
    offenders = nplus.interacting(beyond(nplus, ties, limit))
    result.violations = offenders.count()
    result.worst_um = farthest(nplus, ties, limit) * layout.dbu / FINE
    for shape in list(offenders.each())[:LISTED_MARKERS]:
        where = place(layout, shape.bbox().transformed(scale.inverted()))
        result.notes.append(f"N+ area beyond {TIE_REACH_UM:g} um of a tie at {where}")
    return result


# WIDE-LINE SPACE

def check_wide_space(layout, top, rule):
    name, label, layer, width_um, run_um, space_um = rule
    result = Result(name)
    metal = flat(layout, top, layer)

    # Opening by half the width keeps the parts strictly wider than the width
    half = to_dbu(layout, width_um / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        result.notes.append(f"no {label} line wider than {width_um:g} um")
        return result

    # Shielding is off because the wide part lies on the metal's own edges, and
    # a shielded check then misses the gap between two wide lines (the kit's
    # deck passes two wide Metal5 plates 0.22 um apart). A run hidden behind a
    # third shape is still measured, which is stricter. Runs are taken edge by
    # edge, so a neighbour with a jog in its facing side counts as two shorter
    # runs, which is looser. TopMetal2 under the inductor marker is judged too,
    # which the kit's deck exempts.
    search = to_dbu(layout, SEARCH_FACTOR * space_um)
    pairs = metal.separation_check(
        wide, search, False, db.Metrics.Projection, None,
        to_dbu(layout, run_um) + 1, None, False)
    if pairs.is_empty():
        result.notes.append(f"no {label} within {SEARCH_FACTOR * space_um:g} um of a wide line")
        return result

    limit = to_dbu(layout, space_um)
    gaps = {}
    nearest = None
    for pair in pairs.each():
        distance = pair.distance()
        nearest = distance if nearest is None else min(nearest, distance)
        # Two wide lines give the same gap twice, once from each side
        if distance < limit:
            gaps.setdefault(gap_key(pair), pair)
    result.worst_um = nearest * layout.dbu

    result.violations = len(gaps)
    for pair in list(gaps.values())[:LISTED_MARKERS]:
        where = place(layout, pair.bbox())
        result.notes.append(f"{pair.distance() * layout.dbu:.3f} um space at {where}")
    return result


def gap_key(pair):
    ends = []
    for edge in (pair.first, pair.second):
        start, end = (edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)
        ends.append(min(start, end) + max(start, end))
    return tuple(sorted(ends))


# MAIN

def check_file(path):
    layout, top = load_top(path)
    results = [check_latchup(layout, top)]
    results += [check_wide_space(layout, top, rule) for rule in WIDE_RULES]
    return top.name, results


def main(arguments):
    if not arguments:
        print("usage: check_rules.py GDS [GDS ...]", file=sys.stderr)
        return 2

    unreadable = False
    violated = False
    for path in arguments:
        try:
            top_name, results = check_file(path)
        except LayoutError as error:
            print(f"check_rules: {error}", file=sys.stderr)
            unreadable = True
            continue

        print(f"file {path}, top cell {top_name}")
        for result in results:
            print("\n".join(result.lines()))
            violated = violated or result.violations > 0

    if unreadable:
        return 2
    return 1 if violated else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
