#!/usr/bin/env python3
import os
import sys

import klayout.db as db

DBU = 0.001
TOP = "rules_case"

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


class Sheet:

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(TOP)
        self.tie = None

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*layer)
        cell = cell or self.top
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def substrate_tie(self, x, y):
        # Drawn shapes of the kit's ptap1 at its default size
        if self.tie is None:
            self.tie = self.layout.create_cell("ptap")
            self.box(ACTIV, 0, 0, 0.78, 0.78, self.tie)
            self.box(PSD, -0.03, -0.03, 0.81, 0.81, self.tie)
            self.box(METAL1, 0.14, 0.09, 0.64, 0.69, self.tie)
            for cx in (0.14, 0.48):
                for cy in (0.14, 0.48):
                    self.box(CONT, cx, cy, cx + 0.16, cy + 0.16, self.tie)
        at = db.DCplxTrans(1, 0, False, x, y)
        self.top.insert(db.DCellInstArray(self.tie.cell_index(), at))

    def nplus(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)

    def line_pair(self, layer, x, y, width, length, gap, neighbour_width, neighbour_length=None, side=1):
        # A line and a parallel neighbour on its right (side 1) or left (side -1)
        self.box(layer, x, y, x + width, y + length)
        neighbour_length = length if neighbour_length is None else neighbour_length
        if side > 0:
            left = x + width + gap
        else:
            left = x - gap - neighbour_width
        self.box(layer, left, y, left + neighbour_width, y + neighbour_length)

    def write(self, path):
        self.layout.write(path)
        return path


# LATCH-UP CASES

TIE_EDGE = 0.78  # right and top edges of a tie placed at the origin


def tie_with_nplus(far_left=None, far_right=None):
    sheet = Sheet()
    sheet.substrate_tie(0, 0)
    if far_right is not None:
        sheet.nplus(TIE_EDGE + 2.0, 0.1, TIE_EDGE + far_right, 0.68)
    if far_left is not None:
        sheet.nplus(-far_left, 0.1, -2.0, 0.68)
    return sheet


def lu_pass():
    sheet = tie_with_nplus(far_right=19.0)

    # N+ and P+ inside an NWell are not judged
    sheet.box(NWELL, 30.0, -5.0, 42.0, 5.0)
    sheet.nplus(34.0, 0.0, 35.0, 1.0)
    sheet.box(ACTIV, 38.0, 0.0, 38.78, 0.78)
    sheet.box(PSD, 37.97, -0.03, 38.81, 0.81)
    sheet.box(CONT, 38.14, 0.14, 38.30, 0.30)
    return sheet


def lu_fail():
    return tie_with_nplus(far_right=21.0)


def lu_at_limit():
    return tie_with_nplus(far_right=20.0)


def lu_both_near_left():
    return tie_with_nplus(far_left=19.0, far_right=21.0)


def lu_both_near_right():
    return tie_with_nplus(far_left=21.0, far_right=19.0)


def lu_diagonal():
    # Far corner 12.6 um right and 16.8 um above the tie corner, 21 um away
    sheet = Sheet()
    sheet.substrate_tie(0, 0)
    sheet.nplus(TIE_EDGE + 5.0, TIE_EDGE + 5.0, TIE_EDGE + 12.6, TIE_EDGE + 16.8)
    return sheet


def lu_no_contact():
    # P+ Activ without a contact beside the left N+ area is no tie
    sheet = tie_with_nplus(far_left=25.0, far_right=19.0)
    sheet.box(ACTIV, -23.5, 2.0, -22.72, 2.78)
    sheet.box(PSD, -23.53, 1.97, -22.69, 2.81)
    return sheet


def lu_ring():
    # N+ inside a tie ring, farthest at the centre, 19.5 um from the inner edge
    sheet = Sheet()
    outer = db.DBox(-21.0, -21.0, 21.0, 21.0).to_itype(DBU)
    inner = db.DBox(-19.5, -19.5, 19.5, 19.5).to_itype(DBU)
    ring = db.Region(outer) - db.Region(inner)
    sheet.top.shapes(sheet.layout.layer(*ACTIV)).insert(ring)
    sheet.top.shapes(sheet.layout.layer(*PSD)).insert(ring.sized(round(0.03 / DBU)))
    for k in range(8):
        x = -18.0 + 5.0 * k
        sheet.box(CONT, x, 20.0, x + 0.16, 20.16)
        sheet.box(CONT, x, -20.16, x + 0.16, -20.0)
    sheet.nplus(-5.0, -5.0, 5.0, 5.0)
    return sheet


# WIDE METAL CASES

def metal1_with(right=None, left=None):
    sheet = Sheet()
    if right is not None:
        sheet.line_pair(METAL1, 0, 0, 1.0, 5.0, right, 0.2, side=1)
    if left is not None:
        sheet.line_pair(METAL1, 0, 0, 1.0, 5.0, left, 0.2, side=-1)
    return sheet


def metal1_fail():
    return metal1_with(right=0.21)


def metal1_pass():
    return metal1_with(right=0.23)


def metal1_both_near_right():
    return metal1_with(right=0.21, left=0.23)


def metal1_both_near_left():
    return metal1_with(right=0.23, left=0.21)


def metal1_narrow():
    sheet = metal1_with(right=0.23)

    # Lines exactly 0.3 um wide are not wide
    sheet.line_pair(METAL1, 10.0, 0, 0.3, 5.0, 0.21, 0.3)

    # A run of exactly 1 um is not above 1 um
    sheet.line_pair(METAL1, 0, 10.0, 1.0, 5.0, 0.21, 0.2, neighbour_length=1.0)
    return sheet


def metal2_to_5():
    sheet = Sheet()
    sheet.line_pair(METAL2, 0, 0, 0.40, 5.0, 0.23, 0.2)
    sheet.line_pair(METAL3, 0, 0, 0.40, 5.0, 0.25, 0.2)
    sheet.line_pair(METAL4, 0, 0, 0.40, 5.0, 0.24, 0.2)
    sheet.line_pair(METAL4, 0, 10.0, 0.39, 5.0, 0.22, 0.2)

    # Bottom plates of 2 x 2 cap_cmim units at 8.43 um pitch
    for x in (0, 8.43):
        for y in (0, 8.43):
            sheet.box(METAL5, x, y, x + 8.2, y + 8.2)
    return sheet


def very_wide():
    sheet = Sheet()
    sheet.line_pair(METAL1, 0, 0, 10.01, 12.0, 0.59, 0.2)

    # Only the neighbour with a run above 10 um is judged
    sheet.line_pair(METAL2, 0, 0, 12.0, 12.0, 0.55, 0.2, neighbour_length=10.5, side=1)
    sheet.line_pair(METAL2, 0, 0, 12.0, 12.0, 0.50, 0.2, neighbour_length=10.0, side=-1)

    sheet.line_pair(METAL3, 0, 0, 10.01, 12.0, 0.61, 0.2)
    sheet.line_pair(METAL4, 0, 0, 10.0, 12.0, 0.50, 0.2)
    return sheet


def topmetal2_fail():
    sheet = Sheet()
    sheet.line_pair(TOPMETAL2, 0, 0, 5.01, 60.0, 4.9, 2.0)
    return sheet


def topmetal2_pass():
    sheet = Sheet()
    sheet.line_pair(TOPMETAL2, 0, 0, 5.01, 60.0, 5.1, 2.0, side=1)
    sheet.line_pair(TOPMETAL2, 0, 0, 5.01, 60.0, 4.0, 2.0, neighbour_length=50.0, side=-1)

    # A line exactly 5 um wide is not wide
    sheet.line_pair(TOPMETAL2, 0, 100.0, 5.0, 60.0, 3.0, 2.0)
    return sheet


# INPUTS THAT MUST NOT PASS

def empty():
    return Sheet()


def no_cell():
    sheet = Sheet()
    sheet.layout.delete_cell(sheet.top.cell_index())
    return sheet


def two_tops():
    sheet = metal1_pass()
    sheet.layout.create_cell("stray")
    return sheet


LAYOUTS = [
    lu_pass, lu_fail, lu_at_limit, lu_both_near_left, lu_both_near_right, lu_diagonal, lu_no_contact, lu_ring,
    metal1_fail, metal1_pass, metal1_both_near_right, metal1_both_near_left, metal1_narrow,
    metal2_to_5, very_wide, topmetal2_fail, topmetal2_pass, empty, no_cell, two_tops,
]


def write_cases(folder):
    os.makedirs(folder, exist_ok=True)
    paths = {}
    for build in LAYOUTS:
        paths[build.__name__] = build().write(os.path.join(folder, build.__name__ + ".gds"))

    paths["garbled"] = os.path.join(folder, "garbled.gds")
    with open(paths["garbled"], "w") as stream:
        stream.write("This is a text file named like a GDS stream.\n" * 20)

    paths["missing"] = os.path.join(folder, "missing.gds")
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rules_cases.py FOLDER")
    for name, path in write_cases(sys.argv[1]).items():
        print(name, path)
