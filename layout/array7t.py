#!/usr/bin/env python3
"""Draws the Dattwin 16 x 16 bit-cell array (array7t) on IHP SG13G2 logic rules."""

import argparse
import os
import sys

import klayout.db as db

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
DEFAULT_OUTPUT = os.path.join(ROOT, "build", "layout", "array7t.gds")

ROWS = 16
COLUMNS = 16
PAIRS = ROWS // 2

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
}

# Cell pitch, um. Row 2k runs from its pair's VSS rail (y = 0) to the shared edge
# with row 2k+1 (y = HEIGHT), where CTRLB runs; row 2k+1 is the same cell turned
# by 180 degrees about the middle of that edge.
HALF = 1.52
WIDTH = 2 * HALF
HEIGHT = 3.225
TAP = 0.6

# supply straps of a tie column, x from its left edge: Metal2 in the end columns, Metal4
# in the middle one, whose Metal2 and Metal3 carry the wordline strap contacts
VSS_STRAP = TAP / 2 - 0.205
VDD_STRAP = TAP / 2 + 0.205
VSS_STRAP_HIGH = 0.08
VDD_STRAP_HIGH = TAP - 0.08

# wordline ports and strap ends, beyond the end tie columns
PORT_OFFSET = 0.50
STRAP_HALF = 0.10

LEFT = HALF / 2              # left half: pass gate to BL
RIGHT = LEFT + HALF          # right half: pass gate to BLB
GATE_TAP = 0.44              # gate contacts, right of each device column
CROSS = LEFT - 0.585         # X column, clear of the pull-up's end cap

# y of the rows of the cell, um
VSS_Y = 0.0
PD_GATE = (0.19, 0.32)
Y_NODE = 0.51
WL = (0.73, 0.86)
BL_CONTACT = 1.08
JUMPER = (1.30, 1.43)
Q_TAP = 1.76
VDD_Y = 2.15
PU_GATE = (2.37, 2.72)
PU_TAP = 2.545
DRAIN = 2.94
CTRLB = (HEIGHT - 0.065, HEIGHT + 0.065)


class Drawing:
    """Shapes of one cell, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def contact(self, x, y):
        self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def via1(self, x, y):
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via2(self, x, y):
        self.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via3(self, x, y):
        self.box("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def poly_contact(self, x, y, metal=True):
        self.box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.contact(x, y)
        if metal:
            self.box("Metal1", x - 0.13, y - 0.08, x + 0.13, y + 0.08)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def draw_half(d, x):
    """Pull-down, pass gate and pull-up of one half, drawn the same way in both halves."""
    # nMOS column: VSS, pull-down, node, pass gate, bitline
    d.box("Activ", x - 0.175, -0.15, x + 0.175, 0.66)
    d.box("Activ", x - 0.10, 0.66, x + 0.10, 0.93)
    d.box("Activ", x - 0.15, 0.93, x + 0.15, 1.23)
    d.contact(x, VSS_Y)
    d.contact(x, Y_NODE)
    d.contact(x, BL_CONTACT)
    d.box("Metal1", x - 0.13, Y_NODE - 0.08, x + 0.13, Y_NODE + 0.08)

    # pull-down gate, contacted right of the column
    d.box("GatPoly", x - 0.355, PD_GATE[0], x + GATE_TAP + 0.15, PD_GATE[1])
    d.poly_contact(x + GATE_TAP, 0.39)

    # bitline landing
    d.box("Metal1", x - 0.13, 0.90, x + 0.13, 1.25)
    d.via1(x, BL_CONTACT)

    # pMOS column: VDD, pull-up, node
    d.box("Activ", x - 0.15, 2.00, x + 0.15, 2.30)
    d.box("Activ", x - 0.075, 2.30, x + 0.075, 2.79)
    d.box("Activ", x - 0.15, 2.79, x + 0.15, 3.09)
    d.contact(x, VDD_Y)
    d.box("Metal1", x - 0.13, DRAIN - 0.08, x + 0.13, DRAIN + 0.08)

    # pull-up gate, long for leakage, reaching right to its contact column
    d.box("GatPoly", x - 0.255, PU_GATE[0], x + GATE_TAP + 0.15, PU_GATE[1])


def draw_bitcell(layout):
    d = Drawing(layout, "bitcell7t")
    draw_half(d, LEFT)
    draw_half(d, RIGHT)

    # rails, wordline and tie gate run through the row
    d.box("Metal1", 0, VSS_Y - 0.13, WIDTH, VSS_Y + 0.13)
    d.box("Metal1", 0, VDD_Y - 0.13, WIDTH, VDD_Y + 0.13)
    d.box("GatPoly", 0, WL[0], WIDTH, WL[1])
    d.box("GatPoly", 0, CTRLB[0], WIDTH, CTRLB[1])

    # bitlines
    for x in (LEFT, RIGHT):
        d.box("Metal2", x - 0.10, 0, x + 0.10, HEIGHT)

    # pull-up drains, which are also the tie ends: the tie runs from Q through
    # CTRLB to the partner's X straight above, and the partner's tie lands on
    # this cell's X the same way
    d.box("Activ", RIGHT - 0.075, 3.09, RIGHT + 0.075, 3.36)
    d.contact(LEFT, DRAIN)
    d.contact(RIGHT, DRAIN)

    # Q: right node, left gates (pull-down contact, up the column, pull-up contact)
    q = LEFT + GATE_TAP
    d.box("Metal1", q - 0.13, Y_NODE - 0.08, RIGHT + 0.13, Y_NODE + 0.08)
    d.box("Metal1", q - 0.08, 0.31, q + 0.08, Q_TAP + 0.08)
    d.poly_contact(q, Q_TAP)
    d.box("GatPoly", q - 0.065, Q_TAP, q + 0.065, PU_GATE[0])
    d.contact(q, PU_TAP)
    d.box("Metal1", q - 0.13, PU_TAP - 0.08, q + 0.13, PU_TAP + 0.08)
    d.box("Metal1", q - 0.08, PU_TAP - 0.08, q + 0.08, DRAIN + 0.08)
    d.box("Metal1", q - 0.08, DRAIN - 0.08, RIGHT + 0.13, DRAIN + 0.08)

    # X: left node down the X column, under Q in poly through the well gap,
    # up to the right gates
    x_right = RIGHT + GATE_TAP
    d.box("Metal1", CROSS - 0.08, Y_NODE - 0.08, LEFT + 0.13, Y_NODE + 0.08)
    d.box("Metal1", CROSS - 0.08, Y_NODE - 0.08, CROSS + 0.08, 1.45 + 0.08)
    d.poly_contact(CROSS, 1.45)
    d.box("GatPoly", CROSS - 0.15, JUMPER[0], x_right + 0.15, JUMPER[1])
    d.poly_contact(x_right, 1.45)
    d.box("Metal1", x_right - 0.08, 0.31, x_right + 0.08, 1.45 + 0.08)
    d.box("GatPoly", x_right - 0.065, JUMPER[0], x_right + 0.065, PU_GATE[0])
    d.box("GatPoly", CROSS - 0.065, JUMPER[0], CROSS + 0.065, PU_TAP)
    d.poly_contact(CROSS, PU_TAP)
    d.box("Metal1", CROSS - 0.08, PU_TAP - 0.08, CROSS + 0.08, DRAIN + 0.08)
    d.box("Metal1", CROSS - 0.08, DRAIN - 0.08, LEFT + 0.13, DRAIN + 0.08)

    # wells and implant
    d.box("NWell", 0, 1.69, WIDTH, HEIGHT)
    d.box("pSD", 0, 1.82, WIDTH, HEIGHT)
    return d.cell


def substrate_tie(d, x, y, via=True):
    """Tie on a VSS rail in a tie column starting at x, with the rail and its strap via.

    Without the via, the middle tie column's own supply stack lands on the rail.
    """
    middle = x + TAP / 2
    d.box("Activ", middle - 0.15, y - 0.25, middle + 0.15, y + 0.25)
    d.box("pSD", middle - 0.30, y - 0.35, middle + 0.30, y + 0.35)
    d.contact(middle, y)
    d.box("Metal1", x - 0.10, y - 0.13, x + TAP + 0.10, y + 0.13)
    if via:
        d.via1(x + VSS_STRAP, y)


def strap_contact(d, x, y):
    """Poly to the Metal3 strap: contact, Via1 and Via2 stacked on pads of their minimum areas."""
    d.box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    d.contact(x, y)
    d.box("Metal1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    d.via1(x, y)
    d.box("Metal2", x - 0.20, y - 0.20, x + 0.20, y + 0.20)
    d.via2(x, y)


def supply_stack(d, x, y):
    """Rail to a Metal4 strap: two cuts at every level, on pads of at least their minimum areas.

    Via1 and Via2 sit side by side along the rail and Via3 one above the other along the
    strap, which puts the stack at about 14 ohm.
    """
    for dx in (-0.205, 0.205):
        d.via1(x + dx, y)
        d.via2(x + dx, y)
    d.box("Metal2", x - 0.36, y - 0.13, x + 0.36, y + 0.13)
    d.box("Metal3", x - 0.36, y - 0.13, x + 0.36, y + 0.13)
    d.box("Metal3", x - 0.13, y - 0.36, x + 0.13, y + 0.36)
    for dy in (-0.205, 0.205):
        d.via3(x, y + dy)


def draw_tap(layout, name="tap7t", strapped=False):
    """Substrate and well ties for one pair, between two column groups.

    The strapped tie column also joins each wordline's poly to its Metal3 strap, and its
    supply straps go up to Metal4 to leave room for that contact.
    """
    d = Drawing(layout, name)
    middle = TAP / 2
    pair = 2 * HEIGHT
    rails = ((VSS_STRAP_HIGH, 0), (VDD_STRAP_HIGH, VDD_Y), (VDD_STRAP_HIGH, pair - VDD_Y))

    substrate_tie(d, 0, 0, via=not strapped)

    # well ties on both rows' VDD rails
    for y in (VDD_Y, pair - VDD_Y):
        low, high = (1.95, 2.30) if y == VDD_Y else (pair - 2.30, pair - 1.95)
        d.box("Activ", middle - 0.25, low, middle + 0.25, high)
        d.contact(middle, y)
        d.box("Metal1", -0.10, y - 0.13, TAP + 0.10, y + 0.13)
    d.box("NWell", -0.25, 1.69, TAP + 0.25, pair - 1.69)

    # lines that cross the tie column
    for low, high in (WL, (pair - WL[1], pair - WL[0]), CTRLB):
        d.box("GatPoly", 0, low, TAP, high)

    # straps joining the rails of every row
    if strapped:
        for y in wordline_rows():
            strap_contact(d, middle, y)
        for x, y in rails:
            supply_stack(d, x, y)
        d.box("Metal4", VSS_STRAP_HIGH - 0.10, -0.36, VSS_STRAP_HIGH + 0.10, pair)
        d.box("Metal4", VDD_STRAP_HIGH - 0.10, 0, VDD_STRAP_HIGH + 0.10, pair)
    else:
        d.box("Metal2", VSS_STRAP - 0.10, -0.15, VSS_STRAP + 0.10, pair)
        d.box("Metal2", VDD_STRAP - 0.10, 0, VDD_STRAP + 0.10, pair)
        d.via1(VDD_STRAP, VDD_Y)
        d.via1(VDD_STRAP, pair - VDD_Y)
    return d.cell


def wordline_rows():
    """y of WLA and WLB in a pair, um from the pair's VSS rail."""
    return (sum(WL) / 2, 2 * HEIGHT - sum(WL) / 2)


def column_origins():
    """x of each column's left edge; tie columns sit left, middle and right."""
    origins = []
    for column in range(COLUMNS):
        taps = 1 if column < COLUMNS // 2 else 2
        origins.append(taps * TAP + column * WIDTH)
    return origins


def strap_ends():
    """x of the wordline strap contacts left and right of the array."""
    return -PORT_OFFSET, tap_origins()[2] + TAP + PORT_OFFSET


def strap_contacts():
    """x of every contact between a wordline's poly and its strap, left to right."""
    left, right = strap_ends()
    return [left, tap_origins()[1] + TAP / 2, right]


def tap_origins():
    return [0.0, TAP + (COLUMNS // 2) * WIDTH, 2 * TAP + COLUMNS * WIDTH]


def draw_array(layout, bitcell, tap, strapped_tap):
    d = Drawing(layout, "array7t")
    top = d.cell
    dbu = layout.dbu
    pair = 2 * HEIGHT
    origins = column_origins()

    def place(cell, x, y, rotated=False):
        if rotated:
            trans = db.Trans(db.Trans.R180, round(x / dbu), round(y / dbu))
        else:
            trans = db.Trans(round(x / dbu), round(y / dbu))
        top.insert(db.CellInstArray(cell.cell_index(), trans))

    taps = tap_origins()
    for k in range(PAIRS):
        base = k * pair
        for x in origins:
            place(bitcell, x, base)
            place(bitcell, x + WIDTH, base + pair, rotated=True)
        for x in taps:
            place(strapped_tap if x == taps[1] else tap, x, base)

    # substrate ties on the last VSS rail
    top_rail = ROWS * HEIGHT
    for x in taps:
        if x == taps[1]:
            substrate_tie(d, x, top_rail, via=False)
            supply_stack(d, x + VSS_STRAP_HIGH, top_rail)
            d.box("Metal4", x + VSS_STRAP_HIGH - 0.10, top_rail - 0.40, x + VSS_STRAP_HIGH + 0.10, top_rail + 0.36)
        else:
            substrate_tie(d, x, top_rail)
            d.box("Metal2", x + VSS_STRAP - 0.10, top_rail - 0.30, x + VSS_STRAP + 0.10, top_rail + 0.15)

    # wordline and tie-gate ports, contacted left of the array; each wordline's poly
    # is also joined to its Metal3 strap there, in the middle tie column and right of
    # the array
    left, right = strap_ends()
    for k in range(PAIRS):
        base = k * pair
        wla, wlb = (base + y for y in wordline_rows())
        for name, y in (("WLA", wla), ("CTRLB", base + HEIGHT), ("WLB", wlb)):
            d.box("GatPoly", left, y - 0.065, 0, y + 0.065)
            if name == "CTRLB":
                d.poly_contact(left, y, metal=False)
                d.box("Metal1", left - 0.20, y - 0.125, left + 0.20, y + 0.125)
            else:
                strap_contact(d, left, y)
                strap_contact(d, right, y)
                d.box("GatPoly", right - 0.15, y - 0.065, taps[2] + TAP, y + 0.065)
                d.box("Metal3", left - 0.20, y - STRAP_HALF, right + 0.20, y + STRAP_HALF)
            d.label("Metal1.text", f"{name}{k}", left, y)

    # bitline ports at the foot of each column
    for column, x in enumerate(origins):
        d.label("Metal2.text", f"BL{column}", x + LEFT, 0.5)
        d.label("Metal2.text", f"BLB{column}", x + RIGHT, 0.5)

    # supplies on the left tie column's straps
    d.label("Metal2.text", "VSS", TAP / 2 - 0.205, 0.5)
    d.label("Metal2.text", "VDD", TAP / 2 + 0.205, VDD_Y)
    return top


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    bitcell = draw_bitcell(layout)
    tap = draw_tap(layout)
    strapped_tap = draw_tap(layout, "tap7t_strap", strapped=True)
    draw_array(layout, bitcell, tap, strapped_tap)
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=DEFAULT_OUTPUT)
    args = parser.parse_args(argv)
    layout = build()
    folder = os.path.dirname(os.path.abspath(args.output))
    os.makedirs(folder, exist_ok=True)
    layout.write(args.output)
    top = layout.cell("array7t")
    box = top.dbbox()
    print(f"array7t: {box.width():.2f} x {box.height():.2f} um, cell {WIDTH:.2f} x {HEIGHT:.3f} um, "
          f"written to {os.path.relpath(args.output, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
