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
VIA1 = (19, 0)
NWELL = (31, 0)
PIN_TEXT = {METAL1: (8, 25), METAL2: (10, 25)}

# RULES AND SIZES (um)
CONTACT = 0.16
CONTACT_PITCH = 0.36
VIA = 0.19
VIA_PITCH = 0.48            # V1.b1 in arrays
LANDING = 0.29              # Metal1 and Metal2 around the vias on a strip
POLY_OVER_CONTACT = 0.07
ENDCAP = 0.18               # gate poly beyond the Activ, as the PCell draws it
GATE_START = 0.34           # first gate from the Activ edge, as the PCell draws it
STRIP_INSET = 0.15          # source and drain strip centres from a finger's edge
FINGER_SPACE = 0.38         # Activ between two gates
TIE = 1.0                   # ntap1 and ptap1 width
TIE_METAL_INSET = 0.08      # ntap1 Metal1 inside its Activ
PTAP_METAL_INSET = 0.16     # ptap1 Metal1 inside its Activ, along its length

# DEVICES
# Each supply has one row of identical PMOS, gate on VSS and the rest on the
# supply. Few long fingers keep the extracted device count low, because Magic
# extracts every finger as a device of its own.
LENGTH = 4.0
FINGER_WIDTH = 128.0
FINGERS = 2
DEVICES = 8
DEVICE_GAP = 0.8            # Activ to Activ
DEVICES_PER_TAP = 2         # LU.a allows 20 um from any p+ Activ to an ntap

# FLOOR PLAN
# Gate pads above and below every row run out to the VSS ring. Ntap columns
# stand between every second device and at both ends of each row, inside one
# n-well a supply.
POLY_PAD = 0.80             # height of the gate pad beyond the endcap
WELL_OVER_TAP = 0.24
WELL_OVER_DEVICE = 0.31
TAP_GAP = 0.6               # ntap Activ to device Activ
WELL_TO_RING = 1.2          # n-well edge to the ptap Activ, also keeps the ntap buried layers of the two wells 3.2 um apart (NBL.c)
RING_GAP = 0.6              # ptap column ends to the ptap rows
STRAP = 1.0                 # supply straps on Metal2 across the fingers
STRAP_PITCH = 6.0
SPINE = 4.0                 # supply spine on Metal2 over the outer ntap column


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
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*layer)).insert(box)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*PIN_TEXT[layer])).insert(db.DText(text, db.DTrans(x, y)))

    def cuts(self, layer, side, pitch, x1, y1, x2, y2):
        # As many cuts as fit in the box, centred in it
        columns = int((x2 - x1 - side) / pitch) + 1
        rows = int((y2 - y1 - side) / pitch) + 1
        x0 = (x1 + x2 - (columns - 1) * pitch) / 2
        y0 = (y1 + y2 - (rows - 1) * pitch) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * pitch, y0 + row * pitch
                self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via1(self, x1, y1, x2, y2):
        self.box(METAL1, x1, y1, x2, y2)
        self.box(METAL2, x1, y1, x2, y2)
        self.cuts(VIA1, VIA, VIA_PITCH, x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)


def device_width():
    return FINGERS * (LENGTH + FINGER_SPACE) + 2 * STRIP_INSET


def row_plan():
    """Left edges of the ntap columns and of the devices, from the row's left end."""
    taps, devices = [0.0], []
    x = TIE + TAP_GAP
    for index in range(DEVICES):
        devices.append(x)
        x += device_width()
        if (index + 1) % DEVICES_PER_TAP == 0:
            taps.append(x + TAP_GAP)
            x += 2 * TAP_GAP + TIE
        else:
            x += DEVICE_GAP
    return taps, devices


def row_width():
    taps, _ = row_plan()
    return taps[-1] + TIE


def draw_row(canvas, net, x0, spine_side):
    """One supply's row, from its left ntap Activ at x0. Returns its n-well."""
    height = FINGER_WIDTH
    device = canvas.pcell("pmos", w=f"{FINGERS * FINGER_WIDTH:g}u", l=f"{LENGTH:g}u", ng=FINGERS)
    tap = canvas.pcell("ntap1", w=f"{TIE:g}u", l=f"{height:g}u")
    taps, devices = row_plan()
    taps = [x0 + x for x in taps]
    devices = [x0 + x for x in devices]

    # DEVICES AND STRIPS
    strips = []
    for x in devices:
        canvas.place(device, x, 0.0)
        strips += [x + STRIP_INSET + finger * (LENGTH + FINGER_SPACE) for finger in range(FINGERS + 1)]
    poly_left = devices[0] + GATE_START
    poly_right = devices[-1] + device_width() - GATE_START

    # N-WELL AND ITS TIES
    for x in taps:
        canvas.place(tap, x, 0.0)
    well = (taps[0] - WELL_OVER_TAP, -WELL_OVER_DEVICE, taps[-1] + TIE + WELL_OVER_TAP, height + WELL_OVER_DEVICE)
    canvas.box(NWELL, *well)

    # GATE PADS
    # One poly bar along each edge joins every gate, with two rows of contacts
    # under a Metal1 bar that reaches the ring.
    for low, high in ((height + ENDCAP, height + ENDCAP + POLY_PAD), (-ENDCAP - POLY_PAD, -ENDCAP)):
        canvas.box(GATPOLY, poly_left, low, poly_right, high)
        inset = POLY_OVER_CONTACT
        canvas.cuts(CONT, CONTACT, CONTACT_PITCH, poly_left + inset, low + inset, poly_right - inset, high - inset)

    # SUPPLY STRAPS
    straps = int((height - STRAP) / STRAP_PITCH) + 1
    first_strap = (height - (straps - 1) * STRAP_PITCH) / 2
    spine_x = taps[0] + TIE / 2 if spine_side == "left" else taps[-1] + TIE / 2
    for index in range(straps):
        y = first_strap + index * STRAP_PITCH
        for x in strips:
            canvas.via1(x - LANDING / 2, y - STRAP / 2, x + LANDING / 2, y + STRAP / 2)
        for tap_x in taps:
            canvas.via1(tap_x + TIE_METAL_INSET, y - STRAP / 2, tap_x + TIE - TIE_METAL_INSET, y + STRAP / 2)
        canvas.box(METAL2, min(taps[0], spine_x - SPINE / 2), y - STRAP / 2,
                   max(taps[-1] + TIE, spine_x + SPINE / 2), y + STRAP / 2)
    canvas.box(METAL2, spine_x - SPINE / 2, 0.0, spine_x + SPINE / 2, height)
    canvas.label(METAL2, net, spine_x, height / 2)
    return well


def draw(canvas):
    height = FINGER_WIDTH
    gap = 2 * WELL_TO_RING + TIE + 2 * WELL_OVER_TAP
    vdd_x = 0.0
    vref_x = vdd_x + row_width() + gap
    vdd_well = draw_row(canvas, "VDD", vdd_x, "left")
    vref_well = draw_row(canvas, "VREF", vref_x, "right")

    # VSS RING
    # Ptap rows above and below, and ptap columns at both sides and between the
    # wells, joined on Metal1
    left = vdd_well[0] - WELL_TO_RING - TIE
    right = vref_well[2] + WELL_TO_RING + TIE
    top_tie = vdd_well[3] + WELL_TO_RING + ENDCAP + POLY_PAD
    bottom_tie = vdd_well[1] - WELL_TO_RING - ENDCAP - POLY_PAD - TIE
    middle = (vdd_well[2] + vref_well[0]) / 2 - TIE / 2
    row_tie = canvas.pcell("ptap1", w=f"{right - left:.2f}u", l=f"{TIE:g}u")
    column_tie = canvas.pcell("ptap1", w=f"{TIE:g}u", l=f"{top_tie - bottom_tie - TIE - 2 * RING_GAP:.2f}u")
    canvas.place(row_tie, left, top_tie)
    canvas.place(row_tie, left, bottom_tie)
    for x in (left, middle, right - TIE):
        canvas.place(column_tie, x, bottom_tie + TIE + RING_GAP)
        canvas.box(METAL1, x + PTAP_METAL_INSET, bottom_tie + TIE / 2, x + TIE - PTAP_METAL_INSET, top_tie + TIE / 2)

    # GATE BARS
    # Metal1 and Metal2 over both rows' gate contacts and the ptap row beyond
    for y1, y2 in ((height + ENDCAP + 0.1, top_tie + TIE - 0.08), (bottom_tie + 0.08, -ENDCAP - 0.1)):
        canvas.via1(left + PTAP_METAL_INSET, y1, right - PTAP_METAL_INSET, y2)
    canvas.label(METAL2, "VSS", (left + right) / 2, top_tie + TIE / 2)


def main():
    parser = argparse.ArgumentParser(description="Draw the supply decoupling of PITSA.")
    parser.add_argument("output", type=Path, help="GDS file to write")
    arguments = parser.parse_args()

    canvas = Canvas("decap")
    draw(canvas)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(arguments.output))
    box = canvas.top.dbbox()
    print(f"{arguments.output}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
