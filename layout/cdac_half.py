#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db

try:
    import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev
except ImportError as error:
    sys.exit(f"error: the kit's PCells are not under {KIT_PYTHON} ({error}); set PDK_ROOT")

SIZING = Path(__file__).resolve().parent.parent / "blocks" / "ca_sizing.txt"
SIZING_KEYS = ("ca_mim_side_um", "ca_metal_length_um")

# LAYERS
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
PIN_TEXT = {METAL3: (30, 25), METAL5: (67, 25), TOPMETAL1: (126, 25)}

# RULES AND SIZES (um)
GRID = 0.005
UNIT = 7.0
PLATE_MARGIN = 0.6          # Metal5 beyond the MIM, as the PCell draws it
PLATE_SPACE = 0.24          # Metal5 beside a wide line
TOP_SPACE = 1.64            # TM1.b
TOP_WIDTH = 1.64            # TM1.a, also the width of every strap
SPINE_WIDTH = 2.0
SPINE_CLEARANCE = 2.0       # spine to the nearest unit's Metal5
MIDDLE_COLUMNS = 2          # empty grid columns between the halves
RING_WIDTH = 1.64           # with a dummy's 8.2 um plate this stays under the 10 um wide-line rule
TRACK_WIDTH = 0.8
TRACK_SLOTS = (0.8, 2.6, 4.4, 6.2)  # Metal4 track centres under a unit, from its MIM edge
BUS_PITCH = 1.6
BUS_INSET = 1.0             # first bus below the top edge of the bottom dummy row
TIE_EVERY = 2               # substrate ties every second gap between dummies

# FLOOR PLAN
# Bottom row first. Digits are bits, A is the MIM part of Ca, D the LSB dummy.
# Every group is point-symmetric about the centre of its half, and each group
# has half its units in the outer rows, which see one neighbouring strap less.
# The Metal5 of Ca is XL, so its neighbours are chosen close to the weights.
MSB_PLAN = (
    "4 3 4 2 1 4 3 4",
    "4 2 3 0 4 3 4 4",
    "4 4 3 4 A 3 2 4",
    "4 3 4 1 2 4 3 4",
)
LSB_PLAN = tuple(row[::-1].replace("A", "D") for row in MSB_PLAN)
ROWS = len(MSB_PLAN)
COLUMNS = len(MSB_PLAN[0].split())


def snap(value, rounding=round):
    return round(rounding(round(value / GRID, 6)) * GRID, 3)


def read_sizing(path):
    try:
        text = path.read_text()
    except OSError as error:
        sys.exit(f"error: cannot read the Ca sizing ({error})")
    values = {}
    for line in text.splitlines():
        key, equals, value = line.partition("=")
        if equals and value.split():
            values[key.strip()] = value.split()[0]
    missing = [key for key in SIZING_KEYS if key not in values]
    if missing:
        sys.exit(f"error: {path} has no {' or '.join(missing)} (a line 'key = value' in um)")
    try:
        return tuple(snap(float(values[key])) for key in SIZING_KEYS)
    except ValueError:
        sys.exit(f"error: {path}: {', '.join(f'{key} = {values[key]}' for key in SIZING_KEYS)} is not a number")


class Canvas:

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.cells = {}

    def pcell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", parameters)
            # A PCell that fails prints its traceback and leaves an empty cell
            if cell is None or cell.bbox().empty():
                sys.exit(f"error: the kit's PCell {name} {parameters} drew nothing")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def box(self, layer, x1, y1, x2, y2):
        self.shapes(layer).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.shapes(PIN_TEXT[layer]).insert(db.DText(text, db.DTrans(x, y)))

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*layer))

    def extent(self, cell, layer):
        return cell.dbbox_per_layer(self.layout.layer(*layer))


def draw(canvas, side, metal_length):
    unit = canvas.pcell("cmim", w=f"{UNIT:g}u", l=f"{UNIT:g}u")
    ca_mim = canvas.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
    top_via = canvas.pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vt1_columns=1, vt1_rows=1)
    plate_via = canvas.pcell("via_stack", b_layer="Metal4", t_layer="Metal5", vn_columns=2, vn_rows=2)
    bus_via = canvas.pcell("via_stack", b_layer="Metal3", t_layer="Metal4", vn_columns=2, vn_rows=2)
    xl_via = canvas.pcell("via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2)
    xl_top_via = canvas.pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vt1_columns=1, vt1_rows=2)
    tie_via = canvas.pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
    tie = canvas.pcell("ptap1")

    margin = PLATE_MARGIN
    plate = canvas.extent(unit, TOPMETAL1)
    middle = UNIT / 2

    # PITCH
    # The MIM part of Ca takes a slot of the MSB half, centred in it.
    shift = snap((side - UNIT) / 2)
    pitch = snap(max(UNIT + 2 * margin + PLATE_SPACE + shift,
                     side + 2 * margin + PLATE_SPACE - shift,
                     UNIT + 2 * margin + PLATE_SPACE), math.ceil)
    lsb_start = (COLUMNS + MIDDLE_COLUMNS) * pitch
    last_column = lsb_start + (COLUMNS - 1) * pitch

    # The strap ends cover the outer units' Metal5 as a neighbour's strap
    # would, so the dummy columns stand off to keep TM1.b.
    side_gap = max(pitch, margin + TOP_SPACE + plate.right)
    left = -side_gap
    right = last_column + side_gap
    bottom = -pitch
    top = ROWS * pitch
    ring = db.DBox(left - margin - RING_WIDTH, bottom - margin - RING_WIDTH,
                   right + UNIT + margin + RING_WIDTH, top + UNIT + margin + RING_WIDTH)

    # UNITS
    units = []  # (x, y, bottom-plate net) of every unit wired below the array
    for plan, start, bit_prefix in ((MSB_PLAN, 0.0, "BM"), (LSB_PLAN, lsb_start, "BL")):
        for row, line in enumerate(plan):
            for column, name in enumerate(line.split()):
                x, y = start + column * pitch, row * pitch
                if name == "A":
                    canvas.place(ca_mim, x - shift, y - shift)
                    ca_slot = (x, y)
                    continue
                canvas.place(unit, x, y)
                units.append((x, y, "VSS" if name == "D" else bit_prefix + name))

    # DUMMY RING
    dummy_columns = [left] + [column * pitch for column in range(2 * COLUMNS + MIDDLE_COLUMNS)] + [right]
    dummies = [(x, y, 0, -1 if y == bottom else 1) for x in dummy_columns for y in (bottom, top)]
    dummies += [(x, row * pitch, -1 if x == left else 1, 0) for x in (left, right) for row in range(ROWS)]
    for x, y, out_x, out_y in dummies:
        canvas.place(unit, x, y)
        # top plate tied to the ring through its own tab
        via_x = x + middle + out_x * (middle + margin + RING_WIDTH / 2)
        via_y = y + middle + out_y * (middle + margin + RING_WIDTH / 2)
        inner_x = x + middle + out_x * (middle - 1.0)
        inner_y = y + middle + out_y * (middle - 1.0)
        tab = db.DBox(via_x, via_y, inner_x, inner_y).enlarged(TOP_WIDTH / 2)
        canvas.place(top_via, via_x, via_y)
        canvas.box(TOPMETAL1, tab.left, tab.bottom, tab.right, tab.top)

    rim = db.Region(ring.to_itype(canvas.layout.dbu))
    rim -= db.Region(ring.enlarged(-RING_WIDTH).to_itype(canvas.layout.dbu))
    canvas.shapes(METAL5).insert(rim)
    canvas.label(METAL5, "VSS", ring.left + RING_WIDTH / 2, ring.center().y)

    # SUBSTRATE TIES
    tie_centre = tie.dbbox().center()
    gaps = [(a + UNIT + b) / 2 for a, b in zip(dummy_columns, dummy_columns[1:])]
    ties = [(x, ring.top - RING_WIDTH / 2) for x in gaps[::TIE_EVERY]]
    ties += [(x, row * pitch + UNIT / 2 + pitch / 2)
             for x in (ring.left + RING_WIDTH / 2, ring.right - RING_WIDTH / 2) for row in range(-1, ROWS)]
    for x, y in ties:
        canvas.place(tie, x - tie_centre.x, y - tie_centre.y)
        canvas.place(tie_via, x, y)

    # TOP AND XL STRAPS
    strap_low = middle - TOP_WIDTH / 2
    strap_high = (ROWS - 1) * pitch + middle + TOP_WIDTH / 2
    top_spine = (COLUMNS - 1) * pitch + UNIT + margin + SPINE_CLEARANCE
    xl_spine = lsb_start - margin - SPINE_CLEARANCE - SPINE_WIDTH
    canvas.box(TOPMETAL1, top_spine, strap_low, top_spine + SPINE_WIDTH, strap_high)
    canvas.box(TOPMETAL1, xl_spine, strap_low, xl_spine + SPINE_WIDTH, strap_high)
    for row in range(ROWS):
        y = row * pitch + middle
        canvas.box(TOPMETAL1, -margin, y - TOP_WIDTH / 2, top_spine + SPINE_WIDTH, y + TOP_WIDTH / 2)
        canvas.box(TOPMETAL1, xl_spine, y - TOP_WIDTH / 2, last_column + UNIT + margin, y + TOP_WIDTH / 2)
    canvas.label(TOPMETAL1, "TOP", top_spine + SPINE_WIDTH / 2, strap_high - TOP_WIDTH / 2)
    canvas.label(TOPMETAL1, "XL", xl_spine + SPINE_WIDTH / 2, strap_high - TOP_WIDTH / 2)

    # METAL PART OF CA
    # A TOP finger beside the XL spine, with the coupling set by its length.
    # A length of zero leaves the finger out.
    longest = strap_high - strap_low
    if metal_length and not TOP_WIDTH <= metal_length <= longest:
        sys.exit(f"error: ca_metal_length_um = {metal_length} is neither 0 nor within {TOP_WIDTH} to "
                 f"{longest:.3f} um, the run that the XL spine offers")
    if round(metal_length / (2 * GRID), 6) % 1:
        sys.exit(f"error: ca_metal_length_um = {metal_length} is not a multiple of {2 * GRID:g} um, "
                 "so the centred finger would end off the grid")
    if metal_length:
        finger = xl_spine - TOP_SPACE - TOP_WIDTH
        centre = (strap_low + strap_high) / 2
        canvas.box(TOPMETAL1, finger, centre - metal_length / 2, finger + TOP_WIDTH, centre + metal_length / 2)
        canvas.box(TOPMETAL1, top_spine, centre - TOP_WIDTH / 2, finger + TOP_WIDTH, centre + TOP_WIDTH / 2)

    # BOTTOM PLATES
    # Metal4 tracks run down each column to Metal3 buses under the bottom dummy row
    first_bus = bottom + UNIT + margin - BUS_INSET
    bus_y = {f"{half}{bit}": first_bus - (4 - bit) * BUS_PITCH for half in ("BM", "BL") for bit in range(5)}
    tracks = {}
    for x, y, net in units:
        tracks.setdefault(x, {}).setdefault(net, []).append(y)
    ca_track = None
    bus_reach = {}
    for x, nets in tracks.items():
        for slot, (net, rows) in enumerate(sorted(nets.items())):
            track_x = x + TRACK_SLOTS[slot]
            for y in rows:
                canvas.place(plate_via, track_x, y + middle)
            end = bottom + middle if net == "VSS" else bus_y[net]
            canvas.box(METAL4, track_x - TRACK_WIDTH / 2, end - TRACK_WIDTH / 2,
                       track_x + TRACK_WIDTH / 2, max(rows) + middle + TRACK_WIDTH / 2)
            if net == "VSS":
                canvas.place(plate_via, track_x, end)
                continue
            canvas.place(bus_via, track_x, end)
            bus_reach.setdefault(net, []).append(track_x)
        if x == ca_slot[0]:
            if len(nets) >= len(TRACK_SLOTS):
                sys.exit("error: the column of Ca has no free track for XL")
            ca_track = x + TRACK_SLOTS[len(nets)]
    for net, reach in bus_reach.items():
        if net.startswith("BM"):
            x1, x2, text_x = ring.left, max(reach) + TRACK_WIDTH / 2, ring.left + 0.5
        else:
            x1, x2, text_x = min(reach) - TRACK_WIDTH / 2, ring.right, ring.right - 0.5
        canvas.box(METAL3, x1, bus_y[net] - TRACK_WIDTH / 2, x2, bus_y[net] + TRACK_WIDTH / 2)
        canvas.label(METAL3, net, text_x, bus_y[net])

    # XL TO THE BOTTOM PLATE OF CA
    # Metal3 under its own row to a landing under the XL spine
    xl_y = ca_slot[1] + middle
    landing = xl_spine + SPINE_WIDTH / 2
    canvas.place(xl_via, ca_track, xl_y)
    canvas.place(xl_via, landing, xl_y)
    canvas.place(xl_top_via, landing, xl_y)
    canvas.box(METAL3, ca_track, xl_y - TRACK_WIDTH / 2, landing, xl_y + TRACK_WIDTH / 2)

    return pitch, ring


def main():
    parser = argparse.ArgumentParser(description="Draw the split capacitor DAC half of PITSA.")
    parser.add_argument("output", type=Path, help="GDS file to write")
    parser.add_argument("--sizing", type=Path, default=SIZING, help="Ca sizing, default blocks/ca_sizing.txt")
    arguments = parser.parse_args()

    side, metal_length = read_sizing(arguments.sizing)
    canvas = Canvas("cdac_half")
    pitch, ring = draw(canvas, side, metal_length)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(arguments.output))
    print(f"{arguments.output}: Ca MIM {side:g} um, metal part {metal_length:g} um, pitch {pitch:g} um, "
          f"{ring.width():.2f} x {ring.height():.2f} um")


if __name__ == "__main__":
    main()
