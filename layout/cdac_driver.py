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
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)
PIN_TEXT = {METAL1: (8, 25), METAL2: (10, 25)}

# RULES AND SIZES (um)
CUT = 0.16                  # Cont
VIA = 0.19
PAD = 0.3                   # poly and Metal1 around a contact or via
STRIP = 0.16                # source and drain Metal1, as the PCells draw it
TRACK = 0.3                 # Metal2 of D and B
FINGER_PITCH = 0.51
FIRST_STRIP = 0.15          # strip centre from the Activ edge
FIRST_GATE = 0.34           # poly edges from the Activ edge
GATE = 0.13

# COLUMNS
# One column a bit, as in the schematic: fingers, NMOS and PMOS finger widths
# (um). The MSB and LSB halves are the same cell. Magic extracts every finger as
# a device of its own, and each device costs the converter benches a model
# evaluation at every iteration, so the two large columns take few wide fingers:
# two of 1 and 3 um for the 16-unit plate, one for the 8-unit plate (24 devices a
# driver instead of 36 with 0.5 and 1.5 um fingers). The 16-unit plate keeps its
# drain area, the 8-unit plate gains 0.45 um^2.
HALF = ((2, 1.0, 3.0), (1, 1.0, 3.0), (1, 0.5, 1.5), (1, 0.5, 1.5), (1, 0.5, 1.5))
BITS = ((9, 8, 7, 6, 5), (4, 3, 2, 1, 0))
NMOS_FINGER = max(column[1] for column in HALF)
PMOS_FINGER = max(column[2] for column in HALF)

# FLOOR PLAN
# Rows from the bottom: substrate tie (VSS), NMOS, gate bar, drain bar, PMOS,
# n-well tie (VREF). D leaves downwards on Metal2 from a gate pad left of each
# column, B upwards from the drain bar, so the array sits above the block. The
# rows take the widest fingers; narrower ones start at the same row edge.
TIE_Y, TIE_LENGTH = 0.0, 0.78
NMOS_Y = 1.3
BAR_Y = NMOS_Y + NMOS_FINGER + 0.35         # gate bar and pad centre
DRAIN_Y = BAR_Y + 0.45                      # drain bar centre
PMOS_Y = DRAIN_Y + 0.4
WELL_TIE_Y, WELL_TIE_LENGTH = PMOS_Y + PMOS_FINGER + 0.8, 1.0  # 1 um keeps the tie's nBuLay legal (NBL.a)
WELL_MARGIN = 0.31
PSD_MARGIN = 0.3
PAD_X = -0.25               # gate pad centre from the column's Activ edge
COLUMN_GAP = 1.0            # Activ to Activ between columns
EDGE = 0.8                  # rails beyond the outer columns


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


class Sheet:

    def __init__(self, canvas, cell):
        self.canvas = canvas
        self.cell = cell

    def place(self, cell, x, y):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.canvas.layout.layer(*layer)).insert(box)

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def strip(self, x, y1, y2):
        self.box(METAL1, x - STRIP / 2, y1, x + STRIP / 2, y2)

    def via1(self, x, y):
        self.square(VIA1, x, y, VIA)
        self.square(METAL1, x, y, PAD)
        self.square(METAL2, x, y, PAD)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.canvas.layout.layer(*PIN_TEXT[layer])).insert(db.DText(text, db.DTrans(x, y)))


def activ_width(fingers):
    return fingers * FINGER_PITCH + 0.3


def draw_column(canvas, fingers, nmos_finger, pmos_finger):
    name = f"cdac_driver_column_{fingers}x{nmos_finger:g}_{pmos_finger:g}".replace(".", "p")
    column = Sheet(canvas, canvas.layout.create_cell(name))
    nmos = canvas.pcell("nmos", w=f"{fingers * nmos_finger:g}u", l=f"{GATE:g}u", ng=fingers)
    pmos = canvas.pcell("pmos", w=f"{fingers * pmos_finger:g}u", l=f"{GATE:g}u", ng=fingers)
    column.place(nmos, 0, NMOS_Y)
    column.place(pmos, 0, PMOS_Y)
    strips = [FIRST_STRIP + index * FINGER_PITCH for index in range(fingers + 1)]
    gates = [FIRST_GATE + index * FINGER_PITCH for index in range(fingers)]
    nmos_top, pmos_top = NMOS_Y + nmos_finger, PMOS_Y + pmos_finger

    # GATES
    # Each finger runs on from the NMOS into the PMOS, and one bar below the
    # drain bar joins the fingers to the pad.
    for left in gates:
        column.box(GATPOLY, left, nmos_top, left + GATE, PMOS_Y)
    column.box(GATPOLY, PAD_X - PAD / 2, BAR_Y - PAD / 2, gates[-1] + GATE, BAR_Y + PAD / 2)
    column.square(CONT, PAD_X, BAR_Y, CUT)
    column.via1(PAD_X, BAR_Y)
    column.box(METAL2, PAD_X - TRACK / 2, TIE_Y, PAD_X + TRACK / 2, BAR_Y + PAD / 2)

    # SOURCES TO THE RAILS
    for x in strips[0::2]:
        column.strip(x, TIE_Y + TIE_LENGTH - 0.1, NMOS_Y)
        column.strip(x, pmos_top, WELL_TIE_Y + 0.1)

    # DRAINS
    drains = strips[1::2]
    for x in drains:
        column.strip(x, nmos_top, PMOS_Y)
    column.box(METAL1, drains[0] - PAD / 2, DRAIN_Y - PAD / 2, drains[-1] + PAD / 2, DRAIN_Y + PAD / 2)
    column.via1(drains[0], DRAIN_Y)
    column.box(METAL2, drains[0] - TRACK / 2, DRAIN_Y - PAD / 2,
               drains[0] + TRACK / 2, WELL_TIE_Y + WELL_TIE_LENGTH)
    return column.cell, drains[0]


def draw(canvas):
    top = Sheet(canvas, canvas.top)
    columns = {column: draw_column(canvas, *column) for column in set(HALF)}

    # HALF
    half = Sheet(canvas, canvas.layout.create_cell("cdac_driver_half"))
    outputs = []
    x = 0.0
    for column in HALF:
        cell, drain = columns[column]
        half.place(cell, x, 0)
        outputs.append((x + PAD_X, x + drain))
        x += activ_width(column[0]) + COLUMN_GAP
    half_pitch = x

    # BITS 9 TO 0, LEFT TO RIGHT
    for index, bits in enumerate(BITS):
        offset = index * half_pitch
        top.place(half.cell, offset, 0)
        for bit, (d_x, b_x) in zip(bits, outputs):
            top.label(METAL2, f"D{bit}", offset + d_x, TIE_Y + 0.2)
            top.label(METAL2, f"B{bit}", offset + b_x, WELL_TIE_Y + WELL_TIE_LENGTH - 0.2)

    # RAILS AND WELL
    left = PAD_X - PAD / 2 - EDGE
    right = 2 * half_pitch - COLUMN_GAP + EDGE
    width = f"{right - left:.2f}u"
    top.place(canvas.pcell("ptap1", w=width, l=f"{TIE_LENGTH:g}u"), left, TIE_Y)
    top.place(canvas.pcell("ntap1", w=width, l=f"{WELL_TIE_LENGTH:g}u"), left, WELL_TIE_Y)
    top.box(NWELL, left - WELL_MARGIN, PMOS_Y - WELL_MARGIN,
            right + WELL_MARGIN, WELL_TIE_Y + WELL_TIE_LENGTH + WELL_MARGIN)
    # One pSD over the PMOS row, so that the PCells' own pieces leave no gaps
    top.box(PSD, -PSD_MARGIN, PMOS_Y - PSD_MARGIN,
            right - EDGE + PSD_MARGIN, PMOS_Y + PMOS_FINGER + PSD_MARGIN)
    top.label(METAL1, "VSS", left + 0.5, TIE_Y + TIE_LENGTH / 2)
    top.label(METAL1, "VREF", left + 0.5, WELL_TIE_Y + WELL_TIE_LENGTH / 2)


def main():
    parser = argparse.ArgumentParser(description="Draw the bottom-plate drivers of one PITSA DAC side.")
    parser.add_argument("output", type=Path, help="GDS file to write")
    arguments = parser.parse_args()

    canvas = Canvas("cdac_driver")
    draw(canvas)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(arguments.output))
    box = canvas.top.dbbox()
    print(f"{arguments.output}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
