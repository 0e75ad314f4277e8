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
VIA = 0.19
PAD = 0.3                   # poly and Metal1 of a gate contact
STRIP = 0.16                # source and drain Metal1 as the PCells draw it
STRIPS = (0.15, 0.66, 1.17)   # strip centres in a PCell's own frame
FINGERS = ((0.34, 0.47), (0.85, 0.98))
PAD_START = 0.2             # gate pad from the Activ edge
LINE = 0.3
WELL_MARGIN = 0.31
TAP_WIDTH = 0.78

# FLOOR PLAN
# The inverter is on the left and the reset devices on the right, NMOS in the lower
# row and PMOS in the upper one. XL is a single short strip between the reset
# devices: the drain of the NMOS stack below, the shared middle drain of the
# two-finger PMOS above. SAMPLE runs under the NMOS row and SAMPLE_B over the
# PMOS row, each on the far side of the devices from XL.
NMOS_Y, PMOS_Y = 1.5, 3.2
INVERTER_X = 0.0
STACK_X = 2.2
RESET_P_X = STACK_X - 0.51  # PMOS middle strip over the stack's XL strip
TAP_X = -1.4
BRIDGE_Y = 4.55             # poly joining the PMOS fingers, clear of their Activ
SAMPLE_B_PAD_X = 1.25
VREF_BAR_Y = 5.0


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

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def strip(self, x, y1, y2):
        self.box(METAL1, x - STRIP / 2, y1, x + STRIP / 2, y2)

    def label(self, layer, text, x, y):
        self.shapes(PIN_TEXT[layer]).insert(db.DText(text, db.DTrans(x, y)))

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*layer))

    def gate_pad(self, x, y):
        self.square(GATPOLY, x, y, PAD)
        self.square(CONT, x, y, CONTACT)
        self.square(METAL1, x, y, PAD)

    def fingers(self, x, count, y, edge):
        # Poly from the fingers of a device at x to a bar at y that joins them
        for left, right in FINGERS[:count]:
            self.box(GATPOLY, x + left, y, x + right, edge)

    def via1(self, x, y):
        self.square(VIA1, x, y, VIA)
        self.square(METAL2, x, y, PAD)


def draw(canvas):
    nmos_small = canvas.pcell("nmos", w="0.5u", l="0.13u", ng=1)
    pmos_small = canvas.pcell("pmos", w="1u", l="0.13u", ng=1)
    stack = canvas.pcell("nmos", w="2u", l="0.13u", ng=2)
    reset_p = canvas.pcell("pmos", w="2u", l="0.13u", ng=2)

    # DEVICES
    # The NMOS stack is one two-finger PCell. Its middle strip is the node between
    # XRESETN and XRESETNS and is wired nowhere, so only its label leaves it.
    canvas.place(nmos_small, INVERTER_X, NMOS_Y)
    canvas.place(pmos_small, INVERTER_X, PMOS_Y)
    canvas.place(stack, STACK_X, NMOS_Y)
    canvas.place(reset_p, RESET_P_X, PMOS_Y)
    nmos_top, pmos_top = NMOS_Y + 1.0, PMOS_Y + 1.0

    # SUBSTRATE RAIL
    right = STACK_X + 1.32 + 0.3
    rail = canvas.pcell("ptap1", w=f"{right - TAP_X:.2f}u", l=f"{TAP_WIDTH:g}u")
    canvas.place(rail, TAP_X, 0.0)
    canvas.box(METAL1, TAP_X + 0.22, 0.14, right - 0.22, 0.64)

    # INVERTER
    source, drain = INVERTER_X + STRIPS[0], INVERTER_X + STRIPS[1]
    poly_left, poly_right = INVERTER_X + FINGERS[0][0], INVERTER_X + FINGERS[0][1]
    canvas.box(GATPOLY, poly_left, NMOS_Y + 0.5, poly_right, PMOS_Y)
    canvas.strip(source, 0.5, NMOS_Y)
    canvas.strip(drain, NMOS_Y + 0.5, BRIDGE_Y + PAD / 2)

    # SAMPLE
    # Both gate pads sit under the NMOS row and are joined on Metal2, which ends at
    # the left edge as the port.
    pad_y = NMOS_Y - PAD_START - PAD / 2
    canvas.gate_pad(drain, pad_y)
    canvas.box(GATPOLY, poly_left, pad_y - PAD / 2, drain, pad_y + PAD / 2)
    canvas.fingers(INVERTER_X, 1, pad_y, NMOS_Y)
    stack_pad = STACK_X + STRIPS[1]
    canvas.gate_pad(stack_pad, pad_y)
    canvas.box(GATPOLY, STACK_X + FINGERS[0][0], pad_y - PAD / 2, STACK_X + FINGERS[1][1], pad_y + PAD / 2)
    canvas.fingers(STACK_X, 2, pad_y, NMOS_Y)
    for x in (drain, stack_pad):
        canvas.via1(x, pad_y)
    canvas.box(METAL2, TAP_X, pad_y - LINE / 2, stack_pad + PAD / 2, pad_y + LINE / 2)

    # SAMPLE_B
    canvas.box(GATPOLY, SAMPLE_B_PAD_X - PAD / 2, BRIDGE_Y - PAD / 2,
               RESET_P_X + FINGERS[1][1], BRIDGE_Y + PAD / 2)
    canvas.fingers(RESET_P_X, 2, pmos_top, BRIDGE_Y)
    canvas.gate_pad(SAMPLE_B_PAD_X, BRIDGE_Y)
    canvas.box(METAL1, drain - STRIP / 2, BRIDGE_Y - PAD / 2, SAMPLE_B_PAD_X, BRIDGE_Y + PAD / 2)

    # XL
    xl = STACK_X + STRIPS[0]
    canvas.strip(xl, nmos_top, PMOS_Y)

    # VREF
    vref_stack = STACK_X + STRIPS[2]
    vref_left, vref_right = RESET_P_X + STRIPS[0], RESET_P_X + STRIPS[2]
    for x in (vref_left, vref_right):
        canvas.strip(x, pmos_top, VREF_BAR_Y + LINE / 2)
    canvas.strip(vref_stack, nmos_top, VREF_BAR_Y + LINE / 2)
    canvas.box(METAL1, vref_left - STRIP / 2, VREF_BAR_Y - LINE / 2, vref_stack + STRIP / 2, VREF_BAR_Y + LINE / 2)

    # N-WELL WITH ITS TIE
    tap = canvas.pcell("ntap1", w="1u", l="1u")
    canvas.place(tap, TAP_X, PMOS_Y)
    canvas.box(METAL1, TAP_X + 0.5, PMOS_Y + 0.35, source + STRIP / 2, PMOS_Y + 0.65)
    canvas.box(NWELL, TAP_X - WELL_MARGIN, PMOS_Y - WELL_MARGIN, RESET_P_X + 1.32 + WELL_MARGIN, pmos_top + WELL_MARGIN)

    # PORTS AND PROBED NETS
    canvas.label(METAL1, "VSS", INVERTER_X, TAP_WIDTH / 2)
    canvas.label(METAL1, "VDD", TAP_X + 0.5, PMOS_Y + 0.5)
    canvas.label(METAL1, "VREF", (vref_left + vref_stack) / 2, VREF_BAR_Y)
    canvas.label(METAL2, "SAMPLE", TAP_X + 0.2, pad_y)
    canvas.label(METAL1, "XL", xl, (nmos_top + PMOS_Y) / 2)
    canvas.label(METAL1, "sample_b", drain, (NMOS_Y + 0.5 + PMOS_Y) / 2)
    canvas.label(METAL1, "stack", STACK_X + STRIPS[1], NMOS_Y + 0.5)


def main():
    parser = argparse.ArgumentParser(description="Draw the XL reset switch of PITSA.")
    parser.add_argument("output", type=Path, help="GDS file to write")
    arguments = parser.parse_args()

    canvas = Canvas("xl_reset")
    draw(canvas)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(arguments.output))
    box = canvas.top.dbbox()
    print(f"{arguments.output}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
