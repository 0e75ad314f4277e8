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
METAL3 = (30, 0)
METAL4 = (50, 0)
NWELL = (31, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
PIN_TEXT = {METAL1: (8, 25), METAL2: (10, 25)}

# RULES AND SIZES (um)
CONTACT = 0.16
VIA = 0.19
LANDING = 0.32              # Metal1 and Metal2 around a via
LINE = 0.3                  # Metal2 buses
STRIP = 0.16                # Metal1 source and drain strips, as the PCell draws them
PAD_START = 0.2             # gate pad from the Activ edge, keeps its Metal1 clear of the strips
PAD = 0.3
POLY_OVER_CONTACT = 0.07

# RESISTOR ARRAY
# Rows from the bottom. The loads are ABBA, each in two series pieces, between the
# pieces of RB, which are longer and keep the loads' surroundings alike.
RB_PIECE = 30.0             # four pieces of XRB
RL_PIECE = 21.5             # two pieces of each load
ROW_PITCH = 1.4
ARRAY_Y = 12.6
ROWS = ("RB4", "RB3", "A2", "B2", "B1", "A1", "RB2", "RB1")
HEAD_NEAR, HEAD_FAR = 0.13, 0.43   # Metal1 head beyond the body end
HEAD_LOW, HEAD_HIGH = 0.02, 0.48

# TRANSISTOR ROWS
RAIL_Y = 0.0
# The gate buses lie under the pair, one either side of the TAIL bus, and the drain
# buses over it, so both inputs see the same wiring. A gate bus beside a drain bus
# gave INN four times the gate-drain wiring of INP (1.0 against 0.26 fF), which the
# gain multiplies.
BIAS_Y = 1.35               # bus centres
INN_Y, TAIL_Y, INP_Y = 5.05, 5.85, 6.65
OUTP_Y, OUTN_Y = 10.75, 11.75    # 1 um apart, which took their coupling from 2.7 to 1.7 fF
TAIL_ROW = 2.4              # Activ bottoms
PAIR_ROW = 7.6
PAIR_X, PAIR_PITCH = 7.5, 1.6
TAP_WIDTH, TAP_GAP = 0.78, 0.42
PAIR_PLAN = "DABBAD"        # A is XM1 (INP, OUTN), B is XM2 (INN, OUTP), D a dummy on VSS
TAIL_X, TAIL_PITCH = 6.5, 2.2      # drains fall between the pair sources on the TAIL bus
TAIL_PLAN = "TTBTT"         # T a copy of XMT, B is XMB

# ENABLE
LOGIC_ROW, SWITCH_ROW = 2.4, 4.4
SWITCH_X, INVERTER_X = 0.6, 3.2
RTOP_X, VREF_X, OUTP_X = -1.2, 1.3, 2.7

# OUTPUT CAPACITORS
CAP = 3.6
CAP_X = {"OUTP": 19.6, "OUTN": 25.6}
CAP_Y = 4.6
PLATE_MARGIN = 0.6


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

    def place(self, cell, x, y, rotation=db.DTrans.R0):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, x, y)))

    def box(self, layer, x1, y1, x2, y2):
        self.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, text, x, y):
        self.shapes(PIN_TEXT[layer]).insert(db.DText(text, db.DTrans(x, y)))

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*layer))

    def via1(self, x, y):
        self.square(VIA1, x, y, VIA)
        self.square(METAL1, x, y, LANDING)
        self.square(METAL2, x, y, LANDING)

    def gate_contact(self, x, y, poly_left, poly_right, edge=None):
        # Contact centred at (x, y) on a pad that reaches the gate's own poly,
        # and the gate drawn on to the Activ edge where one is given
        half = CONTACT / 2 + POLY_OVER_CONTACT
        self.box(GATPOLY, min(x - half, poly_left), y - half, max(x + half, poly_right), y + half)
        if edge is not None:
            self.box(GATPOLY, poly_left, y, poly_right, edge)
        self.square(CONT, x, y, CONTACT)
        self.box(METAL1, x - CONTACT / 2, y - half, x + CONTACT / 2, y + half)


def draw_array(canvas):
    rb = canvas.pcell("rppd", w="0.5u", l=f"{RB_PIECE:g}u", b=0)
    rl = canvas.pcell("rppd", w="0.5u", l=f"{RL_PIECE:g}u", b=0)
    rl_start = (RB_PIECE - RL_PIECE) / 2
    heads = {}
    for row, name in enumerate(ROWS):
        y = ARRAY_Y + row * ROW_PITCH
        start, length, cell = (0.0, RB_PIECE, rb) if name.startswith("RB") else (rl_start, RL_PIECE, rl)
        canvas.place(cell, start + length, y, db.DTrans.R90)
        left = (start - HEAD_FAR, start - HEAD_NEAR)
        right = (start + length + HEAD_NEAR, start + length + HEAD_FAR)
        heads[name] = (left, right, y + HEAD_LOW, y + HEAD_HIGH)
    return heads


def head_centre(heads, name, side):
    left, right, low, high = heads[name]
    x1, x2 = left if side == "left" else right
    return (x1 + x2) / 2, (low + high) / 2


def link(canvas, heads, first, second, side):
    left, right, low, _ = heads[first]
    x1, x2 = left if side == "left" else right
    canvas.box(METAL1, x1, low, x2, heads[second][3])


def wire_array(canvas, heads):
    # SERIES LINKS
    link(canvas, heads, "RB2", "RB1", "right")
    link(canvas, heads, "RB4", "RB3", "right")
    link(canvas, heads, "RB3", "RB2", "left")
    link(canvas, heads, "B2", "B1", "right")
    link(canvas, heads, "B1", "A1", "left")    # VREF end of both loads

    # The A link runs on Metal2 over the B link
    x, y1 = head_centre(heads, "A2", "right")
    _, y2 = head_centre(heads, "A1", "right")
    canvas.via1(x, y1)
    canvas.via1(x, y2)
    canvas.box(METAL2, x - LINE / 2, y1, x + LINE / 2, y2)

    # DOWN TO THE BUSES
    x, y = head_centre(heads, "A2", "left")
    canvas.via1(x, y)
    canvas.box(METAL2, x - LINE / 2, y, x + LINE / 2, OUTN_Y)
    outn_start = x - LINE / 2

    x, y = head_centre(heads, "B2", "left")
    canvas.box(METAL1, OUTP_X - LANDING / 2, y - LANDING / 2, x, y + LANDING / 2)
    canvas.via1(OUTP_X, y)
    canvas.box(METAL2, OUTP_X - LINE / 2, y, OUTP_X + LINE / 2, OUTP_Y)
    outp_start = OUTP_X - LINE / 2

    x, y = head_centre(heads, "B1", "left")
    canvas.box(METAL1, VREF_X - LANDING / 2, y - LANDING / 2, x, y + LANDING / 2)
    canvas.via1(VREF_X, y)
    vref_top = y

    x, y = head_centre(heads, "RB1", "left")
    canvas.box(METAL1, RTOP_X - LANDING / 2, y - LANDING / 2, x, y + LANDING / 2)
    canvas.via1(RTOP_X, y)
    rtop_top = y

    bias_x, bias_top = head_centre(heads, "RB4", "left")
    canvas.via1(bias_x, bias_top)
    return outp_start, outn_start, vref_top, rtop_top, bias_x, bias_top


def draw_pair(canvas):
    device = canvas.pcell("nmos", w="2.5u", l="0.35u", ng=1)
    tap = canvas.pcell("ptap1", w=f"{TAP_WIDTH:g}u", l="2.5u")
    width, height = 1.03, 2.5
    top = PAIR_ROW + height
    gate_y = PAIR_ROW - PAD_START - PAD / 2
    buses = {"INP": [], "INN": [], "TAIL": []}
    for index, kind in enumerate(PAIR_PLAN):
        x = PAIR_X + index * PAIR_PITCH
        canvas.place(device, x, PAIR_ROW)
        # Strip centres and gate edges in the PCell's own frame
        source, drain, gate = x + 0.15, x + 0.88, x + 0.75
        canvas.gate_contact(gate, gate_y, x + 0.34, x + 0.69, PAIR_ROW)
        if kind == "D":
            # Gate, source and drain tied under the device, then to the tap beside it
            bar = gate_y - PAD / 2
            canvas.box(METAL1, source - STRIP / 2, bar, source + STRIP / 2, PAIR_ROW)
            canvas.box(METAL1, drain - STRIP / 2, bar, drain + STRIP / 2, PAIR_ROW)
            canvas.box(METAL1, source - STRIP / 2, bar, drain + STRIP / 2, bar + PAD)
            outer = x - TAP_GAP - TAP_WIDTH if index == 0 else x + width + TAP_GAP
            canvas.place(tap, outer, PAIR_ROW)
            near = source if index == 0 else drain
            canvas.box(METAL1, near, PAIR_ROW + 1.1, outer + TAP_WIDTH / 2, PAIR_ROW + 1.4)
            continue
        gate_net, drain_net = ("INP", "OUTN") if kind == "A" else ("INN", "OUTP")
        gate_bus = INP_Y if gate_net == "INP" else INN_Y
        drain_bus = OUTN_Y if drain_net == "OUTN" else OUTP_Y
        canvas.box(METAL1, gate - STRIP / 2, gate_bus, gate + STRIP / 2, gate_y)
        canvas.via1(gate, gate_bus)
        canvas.box(METAL1, drain - STRIP / 2, top, drain + STRIP / 2, drain_bus)
        canvas.via1(drain, drain_bus)
        canvas.box(METAL1, source - STRIP / 2, TAIL_Y, source + STRIP / 2, PAIR_ROW)
        canvas.via1(source, TAIL_Y)
        buses[gate_net].append(gate)
        buses["TAIL"].append(source)
    return buses


def draw_tail(canvas, buses):
    device = canvas.pcell("nmos", w="2u", l="1u", ng=1)
    gate_y = TAIL_ROW - PAD_START - PAD / 2
    bias = []
    for index, kind in enumerate(TAIL_PLAN):
        x = TAIL_X + index * TAIL_PITCH
        canvas.place(device, x, TAIL_ROW)
        source, drain, gate = x + 0.15, x + 1.53, x + 0.84
        canvas.gate_contact(gate, gate_y, x + 0.34, x + 1.34, TAIL_ROW)
        canvas.box(METAL1, gate - STRIP / 2, BIAS_Y, gate + STRIP / 2, gate_y)
        canvas.via1(gate, BIAS_Y)
        bias.append(gate)
        canvas.box(METAL1, source - STRIP / 2, RAIL_Y + 0.4, source + STRIP / 2, TAIL_ROW)
        if kind == "B":
            canvas.box(METAL1, drain - STRIP / 2, BIAS_Y, drain + STRIP / 2, TAIL_ROW)
            canvas.via1(drain, BIAS_Y)
            bias.append(drain)
        else:
            canvas.box(METAL1, drain - STRIP / 2, TAIL_ROW + 2.0, drain + STRIP / 2, TAIL_Y)
            canvas.via1(drain, TAIL_Y)
            buses["TAIL"].append(drain)
    return bias


def draw_enable(canvas, vref_top, rtop_top):
    nmos = canvas.pcell("nmos", w="0.5u", l="0.13u", ng=1)
    pmos_small = canvas.pcell("pmos", w="0.5u", l="0.13u", ng=1)
    pmos_switch = canvas.pcell("pmos", w="2u", l="0.13u", ng=1)
    tap = canvas.pcell("ntap1", w="1u", l="1u")

    # XMOFF under XMSW, XMENN under XMENP, each pair on one gate line
    canvas.place(nmos, SWITCH_X, LOGIC_ROW)
    canvas.place(pmos_switch, SWITCH_X, SWITCH_ROW)
    canvas.place(nmos, INVERTER_X, LOGIC_ROW)
    canvas.place(pmos_small, INVERTER_X, SWITCH_ROW)
    for x in (SWITCH_X, INVERTER_X):
        canvas.box(GATPOLY, x + 0.34, LOGIC_ROW + 0.5, x + 0.47, SWITCH_ROW)
    left, right = 0.15, 0.66    # strip centres

    # ENB into the switch gate
    enb_y = 3.3
    gate = SWITCH_X + 0.405
    canvas.gate_contact(gate, enb_y, gate - 0.065, gate + 0.065)
    canvas.via1(gate, enb_y)
    canvas.box(METAL1, INVERTER_X + right - STRIP / 2, LOGIC_ROW, INVERTER_X + right + STRIP / 2, SWITCH_ROW + 0.5)
    canvas.via1(INVERTER_X + right, enb_y)
    canvas.box(METAL2, gate, enb_y - LANDING / 2, INVERTER_X + right, enb_y + LANDING / 2)

    # EN into the inverter
    en_x, en_y = INVERTER_X + 0.08, 3.95
    canvas.gate_contact(en_x, en_y, INVERTER_X + 0.34, INVERTER_X + 0.47)
    canvas.via1(en_x, en_y)
    canvas.square(METAL2, en_x, en_y, 0.4)
    canvas.label(METAL2, "EN", en_x, en_y)

    # Sources to the rail, XMOFF drain to BIAS
    for x in (SWITCH_X + right, INVERTER_X + left):
        canvas.box(METAL1, x - STRIP / 2, RAIL_Y + 0.4, x + STRIP / 2, LOGIC_ROW)
    canvas.box(METAL1, SWITCH_X + left - STRIP / 2, BIAS_Y, SWITCH_X + left + STRIP / 2, LOGIC_ROW)
    canvas.via1(SWITCH_X + left, BIAS_Y)

    # Switch between VREF and RTOP
    y = SWITCH_ROW + 1.0
    canvas.box(METAL1, RTOP_X, y - LANDING / 2, SWITCH_X + left, y + LANDING / 2)
    canvas.via1(RTOP_X, y)
    canvas.box(METAL2, RTOP_X - LINE / 2, y, RTOP_X + LINE / 2, rtop_top)
    canvas.box(METAL1, SWITCH_X + right, y - LANDING / 2, VREF_X, y + LANDING / 2)
    canvas.via1(VREF_X, y)
    canvas.box(METAL2, VREF_X - LINE / 2, y, VREF_X + LINE / 2, vref_top)
    canvas.label(METAL2, "VREF", VREF_X, y + 2.0)

    # N-well with its tie
    tap_x, tap_y = INVERTER_X - 0.35, SWITCH_ROW + 1.1
    canvas.place(tap, tap_x, tap_y)
    canvas.box(METAL1, INVERTER_X + left - STRIP / 2, SWITCH_ROW, INVERTER_X + left + STRIP / 2, tap_y + 0.5)
    canvas.box(NWELL, SWITCH_X - 0.31, SWITCH_ROW - 0.31, tap_x + 1.24, tap_y + 1.24)
    canvas.label(METAL1, "VDD", tap_x + 0.5, tap_y + 0.5)


def draw_caps(canvas):
    cap = canvas.pcell("cmim", w=f"{CAP:g}u", l=f"{CAP:g}u")
    top_via = canvas.pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1",
                           vn_columns=1, vn_rows=1, vt1_columns=1, vt1_rows=1)
    plate_via = canvas.pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
    ends = {}
    for net, x in CAP_X.items():
        canvas.place(cap, x, CAP_Y)
        middle = x + CAP / 2
        bus = OUTP_Y if net == "OUTP" else OUTN_Y
        canvas.box(TOPMETAL1, middle - 0.82, CAP_Y + CAP / 2, middle + 0.82, bus)
        canvas.place(top_via, middle, bus)
        for layer in (METAL3, METAL4):
            canvas.square(layer, middle, bus, 0.4)   # the stack's own pads are under the minimum area
        canvas.box(METAL5, middle - 0.5, RAIL_Y + 0.39, middle + 0.5, CAP_Y - PLATE_MARGIN)
        canvas.place(plate_via, middle, RAIL_Y + 0.39)
        ends[net] = middle
    return ends


def draw(canvas):
    heads = draw_array(canvas)
    outp_start, outn_start, vref_top, rtop_top, bias_x, bias_top = wire_array(canvas, heads)
    buses = draw_pair(canvas)
    bias = draw_tail(canvas, buses)
    draw_enable(canvas, vref_top, rtop_top)
    caps = draw_caps(canvas)

    # BUSES
    def bus(y, x1, x2):
        canvas.box(METAL2, x1 - LANDING / 2, y - LINE / 2, x2 + LANDING / 2, y + LINE / 2)

    gates = buses["INP"] + buses["INN"]
    bus(INP_Y, min(gates), max(gates))
    bus(INN_Y, min(gates), max(gates))
    bus(OUTP_Y, outp_start, caps["OUTP"])
    bus(OUTN_Y, outn_start, caps["OUTN"])
    bus(TAIL_Y, min(buses["TAIL"]), max(buses["TAIL"]))
    bus(BIAS_Y, bias_x, max(bias))
    canvas.box(METAL2, bias_x - LINE / 2, BIAS_Y, bias_x + LINE / 2, bias_top)
    for net, y in (("INP", INP_Y), ("INN", INN_Y)):
        canvas.label(METAL2, net, min(gates), y)
    canvas.label(METAL2, "OUTP", caps["OUTP"] - 1.5, OUTP_Y)
    canvas.label(METAL2, "OUTN", caps["OUTN"] - 1.5, OUTN_Y)

    # SUBSTRATE RAIL
    left, right = RTOP_X - 0.5, RB_PIECE + 0.5
    rail = canvas.pcell("ptap1", w=f"{right - left:.2f}u", l=f"{TAP_WIDTH:g}u")
    canvas.place(rail, left, RAIL_Y)
    canvas.label(METAL1, "VSS", left + 0.5, RAIL_Y + TAP_WIDTH / 2)


def main():
    parser = argparse.ArgumentParser(description="Draw the comparator preamp of PITSA.")
    parser.add_argument("output", type=Path, help="GDS file to write")
    arguments = parser.parse_args()

    canvas = Canvas("preamp")
    draw(canvas)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(arguments.output))
    box = canvas.top.dbbox()
    print(f"{arguments.output}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
