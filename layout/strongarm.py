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
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PIN_TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# RULES AND SIZES (um)
STRIPE = 0.16               # source and drain Metal1 as the PCells draw it
STRIPE_INSET = 0.15         # stripe centre from the Activ edge
PAD = 0.30                  # poly and Metal1 of a gate contact
CUT = 0.16                  # Cont
VIA = 0.19                  # Via1 and Via2
LANDING = 0.38              # Metal2 under a lone via, for the minimum area
TRACK = 0.26                # Metal2 track
TIE_LENGTH = 0.78
PSD_MARGIN = 0.18            # pSD.c

# FLOOR PLAN
# The left half is drawn once and mirrored about x = 0. Its outer side is the
# side away from the centre line. Rows from the bottom: clock device, input
# pair, NMOS cross pair, PMOS cross pair with precharge, n-well tie, output
# PMOS, output NMOS. Output column 1 drives from RN, so it sits under the RN
# riser, and the NAND columns 3 and 4 are outermost.
CORE_X = -1.75              # XM1, XM3 and XM5
PRECHARGE_STEP = 1.2        # XMP1 inside, XMP3 outside the core column
OUTPUT_X = (-1.33, -2.43, -3.53, -4.63)
HALF_WIDTH = 5.8
WELL_HALF_WIDTH = 5.6
STRAP_X = 5.5

BOTTOM_TIE_Y = 0.0
SIDE_TIE_Y = 1.15
CLOCK_Y = 1.70
TAIL_BAR = (2.88, 3.10)
PAIR_Y = 3.20
CROSS_Y = 6.05
LOWER_TRACK_Y = 7.38        # first crossing of the cross-coupling tracks
UPPER_TRACK_Y = 7.88
CROSSING_STEP = 1.0         # gap between the two crossings
PMOS_Y = 9.25               # bottom of XM5, the precharge devices align at its top
WELL_BOTTOM = 8.15
CLOCK_BAR_Y = 10.58
NTAP_Y = 10.95
OUTPUT_PMOS_TOP = 13.10
WELL_TOP = 13.80
QB_TRACK_Y = 13.45
OUTPUT_PAD_Y = 14.00
Q_TRACK_Y = 14.55
OUTPUT_NMOS_Y = 14.90
QS_Y = 15.40
TOP_TIE_Y = 16.25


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

    def extent(self, cell, layer):
        return cell.dbbox_per_layer(self.layout.layer(*layer))


class Sheet:
    """Shapes and instances of one cell, in um."""

    def __init__(self, canvas, cell):
        self.canvas = canvas
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.canvas.layout.layer(*layer)).insert(box)

    def square(self, layer, x, y, side, height=None):
        height = side if height is None else height
        self.box(layer, x - side / 2, y - height / 2, x + side / 2, y + height / 2)

    def place(self, cell, x, y, mirror=False, turn=False):
        rotation = db.DTrans.M90 if mirror else db.DTrans.R180 if turn else db.DTrans.R0
        transform = db.DTrans(rotation, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), transform))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.canvas.layout.layer(*PIN_TEXT[layer])).insert(db.DText(text, db.DTrans(x, y)))

    def stripe(self, x, y1, y2):
        self.box(METAL1, x - STRIPE / 2, y1, x + STRIPE / 2, y2)

    def via1(self, x, y, landing=False):
        self.square(VIA1, x, y, VIA)
        self.square(METAL1, x, y, VIA + 0.02, VIA + 0.1)
        if landing:
            self.square(METAL2, x, y, LANDING)

    def via2(self, x, y):
        self.square(VIA2, x, y, VIA)
        self.square(METAL2, x, y, LANDING)
        self.square(METAL3, x, y, VIA + 0.1)

    def gate_pad(self, x, y, metal_low=None, metal_high=None):
        self.square(GATPOLY, x, y, PAD)
        self.square(CONT, x, y, CUT)
        low = y - PAD / 2 if metal_low is None else metal_low
        high = y + PAD / 2 if metal_high is None else metal_high
        self.box(METAL1, x - PAD / 2, low, x + PAD / 2, high)


class Device:
    """One MOS PCell, placed by its centre and the bottom of its Activ."""

    def __init__(self, sheet, kind, width, length, x, y, fingers=1):
        cell = sheet.canvas.pcell(kind, w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
        activ = sheet.canvas.extent(cell, ACTIV)
        sheet.place(cell, x - activ.center().x, y - activ.bottom)
        self.cell = cell
        self.length = length
        self.x = x
        self.half_width = activ.width() / 2
        self.bottom = y
        self.top = y + activ.height()
        self.outer = x - activ.width() / 2 + STRIPE_INSET
        self.inner = x + activ.width() / 2 - STRIPE_INSET


def draw_half(canvas):
    half = Sheet(canvas, canvas.layout.create_cell("strongarm_half"))
    core = CORE_X
    step = PRECHARGE_STEP

    # CORE DEVICES
    xm1 = Device(half, "nmos", 2, 0.26, core, PAIR_Y)
    xm3 = Device(half, "nmos", 1, 0.2, core, CROSS_Y)
    xm5 = Device(half, "pmos", 1, 0.2, core, PMOS_Y)
    xmp1 = Device(half, "pmos", 0.5, 0.13, core + step, xm5.top - 0.5)
    xmp3 = Device(half, "pmos", 0.5, 0.13, core - step, xm5.top - 0.5)

    # OUTPUT DEVICES
    # Inverter, inverter, NAND input SETB, NAND input QB, outwards
    pmos_widths = (0.5, 0.8, 1, 1)
    nmos_widths = (0.3, 0.5, 1, 1)
    upper = [Device(half, "pmos", w, 0.13, x, OUTPUT_PMOS_TOP - w) for w, x in zip(pmos_widths, OUTPUT_X)]
    lower = [Device(half, "nmos", w, 0.13, x, OUTPUT_NMOS_Y) for w, x in zip(nmos_widths, OUTPUT_X)]

    # TAIL
    half.stripe(xm1.inner, TAIL_BAR[0], xm1.bottom)

    # SN
    half.box(METAL1, min(xm1.outer, xm3.outer) - STRIPE / 2, xm1.top,
             max(xm1.outer, xm3.outer) + STRIPE / 2, xm3.bottom)
    elbow = xm3.bottom + 0.35
    half.box(METAL1, xmp3.outer - STRIPE / 2, elbow, xm3.outer + STRIPE / 2, elbow + 0.3)
    half.stripe(xmp3.outer, elbow, xmp3.bottom)

    # INPUT GATE
    input_pad = (xm1.x + PAD / 2, xm1.top + 0.18 + PAD / 2)
    half.box(GATPOLY, xm1.x - xm1.length / 2, xm1.top, xm1.x + xm1.length / 2, input_pad[1] + PAD / 2)
    half.gate_pad(*input_pad)

    # RN BETWEEN THE CROSS PAIRS
    half.stripe(xm3.inner, xm3.top, xm5.bottom)

    # RP GATE OF XM3 AND XM5
    # One poly line through the well edge, contacted on the outer side. The Metal1
    # reaches both cross-coupling tracks, so the mirrored pad takes the other one.
    half.box(GATPOLY, core - xm3.length / 2, xm3.top, core + xm3.length / 2, xm5.bottom)
    cross_pad_x = core - 0.3
    half.box(GATPOLY, cross_pad_x, LOWER_TRACK_Y + 0.1, core, LOWER_TRACK_Y + 0.4)
    half.gate_pad(cross_pad_x, LOWER_TRACK_Y + 0.25, LOWER_TRACK_Y - 0.145, UPPER_TRACK_Y + CROSSING_STEP + 0.145)

    # RN TO THE PRECHARGE DEVICE AND THE RISER
    riser_x = OUTPUT_X[0] + 0.2
    half.box(METAL1, xm5.inner - STRIPE / 2, xmp1.bottom + 0.1, xmp1.outer + STRIPE / 2, xmp1.top - 0.1)
    half.via1(riser_x, (xmp1.bottom + xmp1.top) / 2, landing=True)
    half.via2(riser_x, (xmp1.bottom + xmp1.top) / 2)
    # The riser runs on down beside the crossings. Magic couples a wire to the
    # nearest wire beside it on the same metal, up to 8 um away, so the riser
    # keeps the clock risers off the unmatched Metal3 of the crossings.
    half.box(METAL3, riser_x - 0.145, LOWER_TRACK_Y - 0.25, riser_x + 0.145, OUTPUT_PAD_Y + 0.145)
    half.via2(riser_x, OUTPUT_PAD_Y)
    half.via1(riser_x, OUTPUT_PAD_Y)

    # PRECHARGE GATES
    # The pads stand off the VDD stripe of their own device, over the other stripe.
    for device in (xmp1, xmp3):
        pad_x = device.x - 0.17
        gate = device.length / 2
        half.box(GATPOLY, device.x - gate, device.top, device.x + gate, CLOCK_BAR_Y + PAD / 2)
        half.box(GATPOLY, pad_x, CLOCK_BAR_Y - PAD / 2, device.x + gate, CLOCK_BAR_Y + PAD / 2)
        half.gate_pad(pad_x, CLOCK_BAR_Y)
        half.via1(pad_x, CLOCK_BAR_Y)

    # VDD STRIPES TO THE N-WELL TIE
    for x in (xmp3.inner, xm5.outer, xmp1.inner):
        half.stripe(x, xm5.top, NTAP_Y + 0.1)
    for x, device in zip((upper[0].inner, upper[1].inner, upper[2].inner, upper[3].outer), upper):
        half.stripe(x, NTAP_Y + TIE_LENGTH - 0.1, device.bottom)

    # VSS STRIPES TO THE TOP TIE
    for x, device in zip((lower[0].inner, lower[1].inner, lower[3].outer), (lower[0], lower[1], lower[3])):
        half.stripe(x, device.top, TOP_TIE_Y + 0.1)

    # OUTPUT GATES
    # Each column shares one poly line between its PMOS and NMOS, contacted on
    # the inner side. The outputs of columns 1 to 3 run on the outer side.
    for column, (p, n) in enumerate(zip(upper, lower)):
        gate = p.length / 2
        half.box(GATPOLY, p.x - gate, p.top, p.x + gate, n.bottom)
        pad_x = p.x + 0.2
        half.box(GATPOLY, p.x - gate, OUTPUT_PAD_Y - PAD / 2, pad_x, OUTPUT_PAD_Y + PAD / 2)
        if column == 3:
            half.gate_pad(pad_x, OUTPUT_PAD_Y, QB_TRACK_Y - 0.15, Q_TRACK_Y + 0.15)
        else:
            half.gate_pad(pad_x, OUTPUT_PAD_Y)
        if column < 3:
            half.stripe(p.outer, p.top, n.bottom)
        if 0 < column < 3:
            previous = upper[column - 1]
            half.box(METAL1, pad_x - PAD / 2, OUTPUT_PAD_Y - PAD / 2,
                     previous.outer + STRIPE / 2, OUTPUT_PAD_Y + PAD / 2)

    # Q IN THE PMOS ROW
    half.box(METAL1, upper[3].inner - STRIPE / 2, upper[3].bottom + 0.35,
             upper[2].outer + STRIPE / 2, upper[3].bottom + 0.65)

    # QS IN THE NMOS STACK
    for device in lower[2:]:
        half.via1(device.inner, QS_Y)
    half.box(METAL2, lower[3].inner - 0.145, QS_Y - TRACK / 2, lower[2].inner + 0.145, QS_Y + TRACK / 2)

    points = {
        "xm1": xm1, "xm3": xm3, "xm5": xm5, "xmp1": xmp1, "xmp3": xmp3, "outer_pmos": upper[3],
        "input_pad": input_pad, "cross_pad_x": cross_pad_x,
        "q_line": upper[2].outer, "qb_pad_x": upper[3].x + 0.2,
    }
    return half.cell, points


def draw(canvas):
    top = Sheet(canvas, canvas.top)
    half, points = draw_half(canvas)
    top.place(half, 0, 0)
    top.place(half, 0, 0, mirror=True)

    # CLOCK DEVICE
    # Two fingers keep the tail symmetric about the centre line.
    clock = Device(top, "nmos", 2, 0.13, 0, CLOCK_Y, fingers=2)
    fingers = canvas.extent(clock.cell, GATPOLY).width() / 2
    for x in (-clock.inner, clock.inner):
        top.stripe(x, BOTTOM_TIE_Y + TIE_LENGTH - 0.1, clock.bottom)
    top.stripe(0, clock.top, TAIL_BAR[1])
    top.box(METAL1, points["xm1"].inner - STRIPE / 2, TAIL_BAR[0], -points["xm1"].inner + STRIPE / 2, TAIL_BAR[1])
    clock_pad_y = BOTTOM_TIE_Y + TIE_LENGTH + 0.2 + PAD / 2
    top.box(GATPOLY, -fingers, clock_pad_y + PAD / 2, fingers, clock.bottom - 0.18)
    top.gate_pad(0, clock_pad_y)

    # CLOCK RISERS
    # One on each side, outside the core, so that neither passes the RN and RP
    # tracks. The bar over the precharge gates is open in the middle, above the
    # crossings of the tracks.
    riser_x = points["xmp3"].outer - 0.55
    top.via1(0, clock_pad_y)
    top.box(METAL2, -riser_x - 0.145, clock_pad_y - TRACK / 2, riser_x + 0.145, clock_pad_y + TRACK / 2)
    inner_end = points["xmp1"].x - 0.17 + 0.145
    for mirror in (1, -1):
        x = mirror * riser_x
        top.via2(x, clock_pad_y)
        top.box(METAL3, x - 0.145, clock_pad_y - 0.145, x + 0.145, CLOCK_BAR_Y + 0.145)
        top.via2(x, CLOCK_BAR_Y)
        top.box(METAL2, x, CLOCK_BAR_Y - TRACK / 2, mirror * inner_end, CLOCK_BAR_Y + TRACK / 2)

    # SCREEN OVER THE CLOCK DEVICE
    # A VSS piece of Metal2 stands between the clock contact and the unmatched
    # Metal2 of the crossings, which Magic would otherwise couple across 6 um.
    screen_y = clock.bottom + 0.2
    for x in (-clock.inner, clock.inner):
        top.via1(x, screen_y)
    top.box(METAL2, -clock.inner - 0.145, screen_y - TRACK / 2, clock.inner + 0.145, screen_y + TRACK / 2)

    # CROSS-COUPLING
    # Each net reaches the other half twice, through two crossings in which the
    # nets trade places, so each crosses over once on Metal3 and once steps down
    # on Metal2 beneath the other. In the first crossing RN takes the upper track
    # over the left half and the lower one over the right half. The second is the
    # first turned half round, which puts like tracks next to each other.
    crossing = Sheet(canvas, canvas.layout.create_cell("strongarm_crossing"))
    link_x = points["xm3"].inner
    pad_x = points["cross_pad_x"]
    swap = 0.5
    for x, y in ((link_x, UPPER_TRACK_Y), (-pad_x, LOWER_TRACK_Y), (-link_x, UPPER_TRACK_Y), (pad_x, LOWER_TRACK_Y)):
        crossing.via1(x, y)
    for x, y in ((-swap, UPPER_TRACK_Y), (swap, LOWER_TRACK_Y)):
        crossing.square(VIA2, x, y, VIA)
    crossing.box(METAL2, link_x - 0.145, UPPER_TRACK_Y - TRACK / 2, -swap + 0.145, UPPER_TRACK_Y + TRACK / 2)
    crossing.box(METAL3, -swap - 0.145, LOWER_TRACK_Y - 0.145, -swap + 0.145, UPPER_TRACK_Y + 0.145)
    crossing.box(METAL3, -swap - 0.145, LOWER_TRACK_Y - 0.145, swap + 0.145, LOWER_TRACK_Y + 0.145)
    crossing.box(METAL2, swap - 0.145, LOWER_TRACK_Y - TRACK / 2, -pad_x + 0.145, LOWER_TRACK_Y + TRACK / 2)
    crossing.box(METAL2, -TRACK / 2, UPPER_TRACK_Y - TRACK / 2, -link_x + 0.145, UPPER_TRACK_Y + TRACK / 2)
    crossing.box(METAL2, -TRACK / 2, LOWER_TRACK_Y - TRACK / 2, TRACK / 2, UPPER_TRACK_Y + TRACK / 2)
    crossing.box(METAL2, pad_x - 0.145, LOWER_TRACK_Y - TRACK / 2, TRACK / 2, LOWER_TRACK_Y + TRACK / 2)
    top.place(crossing.cell, 0, 0)
    top.place(crossing.cell, 0, LOWER_TRACK_Y + UPPER_TRACK_Y + CROSSING_STEP, turn=True)

    # NAND CROSS-COUPLING
    # Q runs on the upper track to the QB-side gate, QB on the lower one.
    q_line = points["q_line"]
    qb_pad = points["qb_pad_x"]
    for source_x, track_y, target_x in ((q_line, Q_TRACK_Y, -qb_pad), (-q_line, QB_TRACK_Y, qb_pad)):
        top.via1(source_x, track_y)
        top.via1(target_x, track_y)
        top.box(METAL2, min(source_x, target_x) - 0.145, track_y - TRACK / 2,
                max(source_x, target_x) + 0.145, track_y + TRACK / 2)

    # INPUTS
    input_x, input_y = points["input_pad"]
    for x in (input_x, -input_x):
        top.via1(x, input_y, landing=True)

    # TIES
    substrate = canvas.pcell("ptap1", w=f"{2 * HALF_WIDTH:g}u", l=f"{TIE_LENGTH:g}u")
    well_tie = canvas.pcell("ntap1", w=f"{2 * (WELL_HALF_WIDTH - 0.3):g}u", l=f"{TIE_LENGTH:g}u")
    for y in (BOTTOM_TIE_Y, TOP_TIE_Y):
        top.place(substrate, -HALF_WIDTH, y)
        top.box(METAL1, -HALF_WIDTH, y, HALF_WIDTH, y + TIE_LENGTH)
    top.place(well_tie, -(WELL_HALF_WIDTH - 0.3), NTAP_Y)

    # Side ties beside the input and cross pairs, joined to the bottom tie
    side_length = points["xm3"].bottom - 0.05 - SIDE_TIE_Y
    side_tie = canvas.pcell("ptap1", w=f"{TIE_LENGTH:g}u", l=f"{side_length:g}u")
    side_x = points["xm1"].x - points["xm1"].half_width - 0.3 - TIE_LENGTH
    for x in (side_x, -side_x - TIE_LENGTH):
        top.place(side_tie, x, SIDE_TIE_Y)
        top.box(METAL1, x + 0.14, BOTTOM_TIE_Y + TIE_LENGTH - 0.1, x + TIE_LENGTH - 0.14, SIDE_TIE_Y + 0.2)
    top.box(METAL1, -(WELL_HALF_WIDTH - 0.3), NTAP_Y, WELL_HALF_WIDTH - 0.3, NTAP_Y + TIE_LENGTH)

    # WELL AND IMPLANT
    top.box(NWELL, -WELL_HALF_WIDTH, WELL_BOTTOM, WELL_HALF_WIDTH, WELL_TOP)
    # One pSD over each PMOS row, so that the PCells' own pieces leave no notch
    for device, bottom, top_y in ((points["xmp3"], points["xm5"].bottom, points["xm5"].top),
                                  (points["outer_pmos"], points["outer_pmos"].bottom, OUTPUT_PMOS_TOP)):
        edge = abs(device.x) + device.half_width + PSD_MARGIN
        top.box(PSD, -edge, bottom - 0.3, edge, top_y + 0.3)

    # VSS STRAPS
    for x in (-STRAP_X, STRAP_X):
        for y in (BOTTOM_TIE_Y, TOP_TIE_Y):
            top.via1(x, y + TIE_LENGTH / 2)
        top.box(METAL2, x - 0.15, BOTTOM_TIE_Y + 0.2, x + 0.15, TOP_TIE_Y + TIE_LENGTH - 0.2)

    # PORTS
    top.label(METAL1, "VSS", 0, BOTTOM_TIE_Y + TIE_LENGTH / 2)
    top.label(METAL1, "VDD", 0, NTAP_Y + TIE_LENGTH / 2)
    top.label(METAL2, "CLK", 0, clock_pad_y)
    top.label(METAL2, "INP", input_x, input_y)
    top.label(METAL2, "INN", -input_x, input_y)
    top.label(METAL2, "Q", 0, Q_TRACK_Y)
    top.label(METAL2, "QB", 0, QB_TRACK_Y)


def main():
    parser = argparse.ArgumentParser(description="Draw the StrongARM latch of PITSA.")
    parser.add_argument("output", type=Path, help="GDS file to write")
    arguments = parser.parse_args()

    canvas = Canvas("strongarm")
    draw(canvas)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(arguments.output))
    box = canvas.top.dbbox()
    print(f"{arguments.output}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
