#!/usr/bin/env python3
import argparse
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

# LAYERS
NWELL = (31, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}  # 6 is TopMetal1
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
PIN_TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 6: (126, 25)}

# RULES AND SIZES (um)
CUT = 0.19                  # Via1 to Via4
PAD = 0.29                  # metal over a via, 0.05 on every side
STUB = 0.26                 # Metal2 from a terminal to its track
TRACK = 0.3                 # Metal3 tracks
TRACK_PITCH = 1.0           # 0.7 um between tracks halves their coupling against 0.3 um
DEVICE_GAP = 0.7            # Activ to Activ inside a group, keeps pSD.b between PMOS
TIE_GAP = 1.0
WELL_MARGIN = 0.45          # NWell beyond Activ
ISOLATED_MARGIN = 0.6       # isolbox inside edge to Activ, for 1.24 um of nBuLay around it (nmosi.b)
RING = 1.05                 # isolbox NWell ring, as the PCell draws it
RING_METAL = 0.54           # centre of the ring's Metal1 from the inside edge
GATE_PAD = (-0.45, -0.15)   # poly pad under the fingers
GATE_VIA = -0.825           # Via1 centre of every gate
WELL_BOTTOM = -0.82         # keeps an isolbox ring's Metal1 0.25 um off the gate pads
CAP_GAP = 1.5
ISLAND_SPACE = 0.6          # Metal5 of a top-plate via to the bottom plate

# FLOOR PLAN
# One row of devices, left to right, in groups that each sit in their own well:
# well, its net, space to the next group's well (um), devices and ties. Strips
# are the source and drain nets left to right. A device whose first strip is
# None shares it with the last strip of the device before.
GROUPS = [
    ("substrate", "VSS", 1.0, [
        ("ptap", "VSS"),
        ("XINVN", "nmos", 1.0, 0.13, 1, "SAMPLE", ["sample_b", "VSS"]),
        ("XRELEASEN", "nmos", 2.0, 0.13, 1, "SAMPLE", ["VSS", "release"]),
    ]),
    ("nwell", "VDD", 1.5, [
        ("ntap", "VDD"),
        ("XINVP", "pmos", 2.0, 0.13, 1, "SAMPLE", ["sample_b", "VDD"]),
        ("XRELEASEP", "pmos", 0.15, 0.13, 1, "SAMPLE", ["VDD", "release"]),
    ]),
    ("isolbox", "BOTTOM", 2.5, [
        ("ptap", "BOTTOM"),
        ("XBODYOFF", "nmos", 0.5, 0.13, 1, "release", ["BODY", "BOTTOM"]),
        ("XCTRLDN", "nmos", 1.0, 0.13, 1, "SAMPLE", ["BOTTOM", "ctrl_stack"]),
        ("XCTRLCAS", "nmos", 1.0, 0.13, 1, "VDD", [None, "ctrl"]),
        ("XCTRLHOLD", "nmos", 0.3, 2.0, 1, "gate", ["ctrl", "BOTTOM"]),
        ("XGATEOFF", "nmos", 3.0, 0.13, 1, "ctrl", ["BOTTOM", "gate"]),
        ("XGATECAS", "nmos", 1.0, 0.13, 1, "VDD", ["gate", "gate_stack"]),
        ("XGATEDN", "nmos", 1.0, 0.13, 1, "release", [None, "BOTTOM"]),
    ]),
    ("nwell", "BOOST", 1.5, [
        ("XCTRLUP", "pmos", 0.5, 0.13, 1, "gate", ["ctrl", "BOOST"]),
        ("XGATEUP", "pmos", 0.5, 0.13, 1, "ctrl", [None, "gate"]),
        ("XCHARGE", "pmos", 0.3, 0.3, 1, "gate", ["BOOST", "VREF"]),
        ("ntap", "BOOST"),
    ]),
    ("substrate", "VSS", 1.0, [
        ("ptap", "VSS"),
        ("XBOTTOM", "nmos", 0.5, 0.13, 1, "release", ["VSS", "BOTTOM"]),
        ("XTOINSTART", "nmos", 0.8, 0.13, 1, "SAMPLE", ["BOTTOM", "IN"]),
    ]),
    ("isolbox", "BODY", 0.0, [
        ("XTOIN", "nmos", 2.0, 0.13, 1, "gate", ["BOTTOM", "IN"]),
        ("XBODYIN", "nmos", 1.0, 0.13, 1, "gate", ["IN", "BODY"]),
        ("ptap", "BODY"),
        ("XMAIN", "nmos", 6.0, 0.13, 2, "gate", ["IN", "TOP", "IN"]),
    ]),
]
INTERNAL = {"ctrl_stack", "gate_stack"}  # shared strips, labelled only
WIRED_APART = {"TOP"}

# Tracks from the row outwards, the upper channel for sources, drains and ties
# and the lower one for gates. The gate-side nets take the tracks nearest the
# row, so that their stubs stay short, and CTRL keeps off SAMPLE, whose fall
# would work against the kick.
UPPER = ["ctrl", "gate", "BOOST", "IN", "BOTTOM", "BODY", "VSS", "VDD", "sample_b", "release", "VREF"]
LOWER = ["gate", "ctrl", "VDD", "release", "SAMPLE"]

# Nets in both channels meet on Metal4 at one terminal
LINKS = {"gate": "XGATEOFF", "ctrl": "XCTRLCAS", "release": "XRELEASEN", "VDD": "BOTTOM ring"}

# MIM capacitors above the upper channel: name, side, top plate, bottom plate,
# the side of the top plate's tab
CAPS = [
    ("XRELEASECAP", 6.5, "release", "VSS", "left"),
    ("XCB", 16.0, "BOOST", "BOTTOM", "right"),
    ("XKICK", 5.5, "ctrl", "sample_b", "left"),
    ("XCBOT", 3.65, "BOTTOM", "VSS", "right"),
    ("XCROSS", 1.6, "CROSS", "BOTTOM", "right"),
]

# PORTS AND LABELS
# Supplies and SAMPLE leave on the left, IN and TOP on the right towards the DAC.
# BODY, BOTTOM and BOOST carry only the well estimates at the level above, so they
# are labelled where their tracks end. The inner nets that the converter's benches
# probe are labelled on their tracks, which keeps their names in the extraction.
PORTS_LEFT = ["VDD", "VREF", "VSS", "SAMPLE"]
PORTS_INSIDE = ["BODY", "BOTTOM", "BOOST"]
PORTS_RIGHT = ["IN"]
LABELS = ["gate", "ctrl", "release", "sample_b"]


def um(value):
    return f"{value:g}u"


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
        self.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, low, high):
        for level in range(low, high):
            self.square(VIA[level], x, y, CUT)
        for level in range(low, high + 1):
            self.square(METAL[level], x, y, PAD)

    def label(self, level, text, x, y):
        self.shapes(PIN_TEXT[level]).insert(db.DText(text, db.DTrans(x, y)))

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*layer))

    def boxes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*layer))).merged()
        return sorted((box.to_dtype(self.layout.dbu) for box in (p.bbox() for p in region.each())),
                      key=lambda box: box.left)


class Row:

    def __init__(self, canvas):
        self.canvas = canvas
        self.upper = []   # (x, y, net) Via1 of a source, drain, tie or ring
        self.lower = []   # (x, y, net) Via1 of a gate
        self.terminals = {}  # device or ring -> {net: x of its via}
        self.outlines = []
        self.isolboxes = []
        self.apart = {}   # net -> (x, Metal1 box) of a strip wired on its own

    def draw(self):
        x = 0.0
        for index, (kind, net, gap, items) in enumerate(GROUPS):
            first = x
            last_strip = None
            height = 0.0
            for item in items:
                if item[0] in ("ptap", "ntap"):
                    self.tie(item[0], item[1], x)
                    height = max(height, 1.0)
                    last = x + 1.0
                    x = last + TIE_GAP
                    continue
                name, device, width, length, fingers, gate, nets = item
                cell = self.canvas.pcell(device, w=um(width), l=um(length), ng=fingers)
                metal = self.canvas.boxes(cell, METAL[1])
                if nets[0] is None:
                    x = last_strip - metal[0].center().x
                x_end = self.device(name, cell, metal, x, gate, nets)
                last_strip = x + metal[-1].center().x
                height = max(height, max(box.top for box in metal))
                last = x_end
                x = last + DEVICE_GAP
            self.outlines.append(self.well(kind, net, first, last, height))
            if index + 1 < len(GROUPS):
                inset = {"substrate": 0.0, "nwell": WELL_MARGIN, "isolbox": RING + ISOLATED_MARGIN}
                x = self.outlines[-1].right + gap + inset[GROUPS[index + 1][0]]

    def tie(self, kind, net, x):
        self.canvas.place(self.canvas.pcell(kind + "1", w="1u", l="1u"), x, 0.0)
        self.canvas.via(x + 0.5, 0.5, 1, 2)
        self.upper.append((x + 0.5, 0.5, net))

    def device(self, name, cell, metal, x, gate, nets):
        canvas = self.canvas
        canvas.place(cell, x, 0.0)
        terminals = self.terminals.setdefault(name, {})
        for box, net in zip(metal, nets):
            strip_x = x + box.center().x
            if net in INTERNAL:
                canvas.label(1, net, strip_x, box.center().y)
            elif net in WIRED_APART:
                self.apart[net] = (x, box)
            elif net is not None:
                via_y = box.top - PAD / 2
                canvas.via(strip_x, via_y, 1, 2)
                # more Metal1 for the minimum area (M1.d) on the shortest strips
                canvas.box(METAL[1], strip_x - PAD / 2, via_y, strip_x + PAD / 2, via_y + 0.215)
                self.upper.append((strip_x, via_y, net))
                terminals.setdefault(net, strip_x)

        # gate pad below the fingers
        fingers = canvas.boxes(cell, POLY)
        centre = x + (fingers[0].left + fingers[-1].right) / 2
        canvas.box(POLY, min(x + fingers[0].left, centre - 0.15), GATE_PAD[0],
                   max(x + fingers[-1].right, centre + 0.15), GATE_PAD[1])
        for finger in fingers:
            canvas.box(POLY, x + finger.left, GATE_PAD[0], x + finger.right, finger.bottom + 0.01)
        canvas.square(CONT, centre, -0.30, 0.16)
        canvas.box(METAL[1], centre - PAD / 2, GATE_VIA - PAD / 2, centre + PAD / 2, -0.22)
        canvas.via(centre, GATE_VIA, 1, 2)
        self.lower.append((centre, GATE_VIA, gate))
        return x + max(box.right for box in canvas.boxes(cell, (1, 0)))

    def well(self, kind, net, left, right, height):
        if kind == "substrate":
            return db.DBox(left, 0.0, right, height)
        margin = WELL_MARGIN if kind == "nwell" else ISOLATED_MARGIN
        inside = db.DBox(left - margin, WELL_BOTTOM, right + margin, height + margin)
        if kind == "nwell":
            self.canvas.box(NWELL, inside.left, inside.bottom, inside.right, inside.top)
            return inside
        box = self.canvas.pcell("isolbox", l=um(round(inside.width() + 2 * RING, 3)),
                                w=um(round(inside.height() + 2 * RING, 3)), cont_ring="O")
        self.canvas.place(box, inside.left, inside.bottom)
        self.isolboxes.append((net, inside))

        # ring to VDD at its top left corner
        corner_x, corner_y = inside.left - RING_METAL, inside.top + RING_METAL
        self.canvas.via(corner_x, corner_y, 1, 2)
        self.upper.append((corner_x, corner_y, "VDD"))
        self.terminals[net + " ring"] = {"VDD": corner_x}
        return inside.enlarged(RING, RING)


def draw_caps(canvas, y_plate):
    x = 0.0
    drops = []
    for name, side, top_net, bottom_net, tab in CAPS:
        cap = canvas.pcell("cmim", w=um(side), l=um(side))
        plate = side + 1.2
        canvas.place(cap, x + 0.6, y_plate + 0.6)

        # bottom plate through Via4 in its margin, beside the tab
        bottom_x = x + 0.5 if tab == "left" else x + plate - 0.5
        canvas.via(bottom_x, y_plate + 0.3, 4, 5)
        drops.append((bottom_x, y_plate + 0.3, bottom_net))

        top_metal = canvas.boxes(cap, METAL[6])[0].moved(x + 0.6, y_plate + 0.6)
        if top_net == "CROSS":
            # The PCell's top plate is narrower than TM1.a on so small a capacitor
            centre = top_metal.center()
            top_metal = db.DBox(centre.x - 0.85, centre.y - 0.85, centre.x + 0.85, centre.y + 0.85)
            canvas.box(METAL[6], top_metal.left, top_metal.bottom, top_metal.right, top_metal.top)
            canvas.label(6, "CROSS", centre.x, centre.y)
        else:
            # top plate through a TopMetal1 tab to a Metal5 island below the plate
            top_x = top_metal.left + 0.82 if tab == "left" else top_metal.right - 0.82
            island_y = y_plate - ISLAND_SPACE - 0.31
            canvas.place(canvas.pcell("via_stack", b_layer="Metal4", t_layer="TopMetal1", vn_columns=1,
                                      vn_rows=1, vt1_columns=1, vt1_rows=1), top_x, island_y)
            canvas.box(METAL[6], top_x - 0.82, island_y - 0.82, top_x + 0.82, top_metal.bottom + 0.5)
            drops.append((top_x, island_y, top_net))
        x += plate + CAP_GAP
    return drops, x - CAP_GAP


def draw(canvas):
    row = Row(canvas)
    row.draw()

    # TRACKS
    upper_y = {net: max(y for _, y, _ in row.upper) + 0.6 + TRACK_PITCH * index for index, net in enumerate(UPPER)}
    lower_y = {net: min(y for _, y, _ in row.lower) - 0.6 - TRACK_PITCH * index for index, net in enumerate(LOWER)}
    upper_reach = {net: [] for net in UPPER}
    lower_reach = {net: [] for net in LOWER}
    drops = []  # Metal4: (x, y1, y2)

    for x, y, net in row.upper:
        canvas.box(METAL[2], x - STUB / 2, y, x + STUB / 2, upper_y[net])
        canvas.via(x, upper_y[net], 2, 3)
        upper_reach[net].append(x)
    for x, y, net in row.lower:
        canvas.box(METAL[2], x - STUB / 2, y, x + STUB / 2, lower_y[net])
        canvas.via(x, lower_y[net], 2, 3)
        lower_reach[net].append(x)

    # LINKS BETWEEN THE CHANNELS
    for net, terminal in LINKS.items():
        x = row.terminals[terminal][net]
        canvas.via(x, upper_y[net], 3, 4)
        canvas.via(x, lower_y[net], 3, 4)
        canvas.box(METAL[4], x - PAD / 2, lower_y[net], x + PAD / 2, upper_y[net])
        upper_reach[net].append(x)
        lower_reach[net].append(x)
        drops.append((x, lower_y[net], upper_y[net]))

    # CAPACITORS
    # The plates start above the top-plate islands, which clear the last track
    y_plate = max(upper_y.values()) + 0.6 + ISLAND_SPACE + 0.62 + 0.2
    cap_drops, caps_right = draw_caps(canvas, y_plate)
    for x, y, net in cap_drops:
        canvas.via(x, upper_y[net], 3, 4)
        canvas.box(METAL[4], x - PAD / 2, upper_y[net], x + PAD / 2, y)
        upper_reach[net].append(x)
        drops.append((x, upper_y[net], y))
    check_drops(drops)

    # EDGES AND PORTS
    left = -1.0
    right = max(row.outlines[-1].right, caps_right) + 1.0
    for net in PORTS_LEFT:
        (upper_reach if net in UPPER else lower_reach)[net].append(left + PAD / 2)
    for net in PORTS_RIGHT:
        upper_reach[net].append(right - PAD / 2)
    for reach, track_y in ((upper_reach, upper_y), (lower_reach, lower_y)):
        for net, xs in reach.items():
            if len(xs) < 2:
                sys.exit(f"error: the track of {net} reaches fewer than two points")
            y = track_y[net]
            canvas.box(METAL[3], min(xs) - PAD / 2, y - TRACK / 2, max(xs) + PAD / 2, y + TRACK / 2)
    for net in PORTS_LEFT:
        canvas.label(3, net, left + PAD / 2, (upper_y if net in UPPER else lower_y)[net])
    for net in PORTS_RIGHT:
        canvas.label(3, net, right - PAD / 2, upper_y[net])
    for net in PORTS_INSIDE:
        canvas.label(3, net, min(upper_reach[net]), upper_y[net])
    for net in LABELS:
        xs = upper_reach[net]
        canvas.label(3, net, (min(xs) + max(xs)) / 2, upper_y[net])

    # TOP
    # The shared drain of the main switch leaves sideways on a wide Metal2 strap,
    # below the IN vias and away from the gate and boost tracks.
    x, drain = row.apart["TOP"]
    drain_x = x + drain.center().x
    canvas.box(METAL[1], drain_x - STUB / 2 - 0.02, 0.25, drain_x + STUB / 2 + 0.02, drain.top - 0.25)
    strap_top = drain.top - PAD - 0.3
    y = 0.5
    while y < strap_top - 0.2:
        canvas.via(drain_x, y, 1, 2)
        y += 0.5
    canvas.box(METAL[2], drain_x - PAD / 2, 0.3, right, strap_top)
    canvas.label(2, "TOP", right - 0.3, (0.3 + strap_top) / 2)
    return row


def check_drops(drops):
    for index, (x1, low1, high1) in enumerate(drops):
        for x2, low2, high2 in drops[index + 1:]:
            if abs(x1 - x2) < PAD + 0.21 and min(high1, high2) > max(low1, low2):
                sys.exit(f"error: Metal4 drops at x = {x1:.3f} and {x2:.3f} um overlap")


def main():
    parser = argparse.ArgumentParser(description="Draw the bootstrapped sampling switch of PITSA.")
    parser.add_argument("output", type=Path, help="GDS file to write")
    arguments = parser.parse_args()

    canvas = Canvas("bootstrap_sw")
    row = draw(canvas)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(arguments.output))
    outline = canvas.top.dbbox()
    print(f"{arguments.output}: {outline.width():.2f} x {outline.height():.2f} um")
    for net, inside in row.isolboxes:
        print(f"isolbox {net}: w = {inside.height() + 2 * RING:.2f} um, l = {inside.width() + 2 * RING:.2f} um, "
              f"p-well {inside.width():.2f} x {inside.height():.2f} um")


if __name__ == "__main__":
    main()
