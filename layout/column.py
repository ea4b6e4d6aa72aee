#!/usr/bin/env python3
"""Draws Dattwin's column circuits (precharge, senseamp, wdriver) on IHP SG13G2 logic rules.

Each cell is one column wide and is written to build/layout/CELL.gds. The column's
x positions come from array7t.py's column_origins(), so that BL and BLB run straight
down from the array's foot on Metal2.

Frame shared by the three cells (um, the cell's own coordinates):
- x from 0 to array7t.WIDTH (3.04), the bit cell's pitch. Cells of neighbouring columns
  abut at x = 0 and x = WIDTH (columns 7 and 8 have the 0.6 um tie column between them).
  Shapes keep at least half their layer's spacing from x = 0 and x = WIDTH, except the
  horizontal lines that run the full width and join their neighbours'.
- y from 0 (bottom) to the cell's height. The column stacks, from the array's foot down:
  wdriver, precharge, senseamp, each cell's top edge on the bottom edge of the one above.
  Shapes keep half their layer's spacing from y = 0 and the top edge, except the
  vertical lines that cross it. The array's bottom Activ and VSS rail hang 0.15 and
  0.13 um below its y = 0 into the write driver.
- NWell and pSD may run the full width and join the neighbouring columns' (every well is
  VDD). Between columns 7 and 8 that leaves a 0.6 um gap under the middle tie column, less
  than NW.b's 0.62 um, which the macro's top level fills with NWell.
- BL and BLB (SL and SLB below the precharge) are Metal2 lines 0.2 um wide centred on
  array7t.LEFT and array7t.RIGHT.
- DL runs on Metal3, 0.3 um wide, centred on WIDTH / 2, from the bottom of the column up
  to the write driver: precharge and senseamp leave Metal3 clear within 0.51 um of that
  centre.
- Control lines (PCHB, ISOB, SAE, WEN) and the rails (VDD, VSS) are horizontal Metal1
  lines across the full width, so that the 16 columns' lines join.
"""

import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import array7t  # noqa: E402
from array7t import Drawing, LEFT, RIGHT, WIDTH  # noqa: E402,F401

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
FOLDER = os.path.join(ROOT, "build", "layout")

CELLS = ("wdriver", "precharge", "senseamp")
DL_X = WIDTH / 2
DL_HALF = 0.15
DL_CLEAR = 0.51

# pins that continue a bitline of the array's foot, by cell
BITLINE_PINS = {
    "wdriver": ("BL", "BLB"),
    "precharge": ("BL", "BLB", "SL", "SLB"),
    "senseamp": ("SL", "SLB"),
}


def column_origins():
    """x of each column's left edge, the array's own."""
    return array7t.column_origins()


# precharge geometry, left half; the right half is its mirror about WIDTH / 2
PRECHARGE_VDD_Y = 3.31           # pull-up sources on the VDD rail
PRECHARGE_ACTIV_X = 0.66         # NWell 0.35 in from the cell edge, plus its 0.31 enclosure
PRECHARGE_CONTACT_X = 0.86
PRECHARGE_STRAP_X = 0.35         # lower BL drain to the upper one, outside the column


def precharge_mirror(x):
    return WIDTH - x


def precharge_box(d, layer, x1, y1, x2, y2):
    """A box and its mirror image about the column's middle."""
    d.box(layer, x1, y1, x2, y2)
    d.box(layer, precharge_mirror(x1), y1, precharge_mirror(x2), y2)


def draw_precharge(layout):
    d = Drawing(layout, "precharge")
    vdd_y = PRECHARGE_VDD_Y
    left = PRECHARGE_ACTIV_X
    cx = PRECHARGE_CONTACT_X
    middle = WIDTH / 2

    # rows of the device column, from the VDD source down
    pchb_gate = (vdd_y - 0.32, vdd_y - 0.19)
    bl_y = vdd_y - 0.54
    bridge = (vdd_y - 0.69, vdd_y - 0.39)
    iso_gates = ((vdd_y - 0.89, vdd_y - 0.76), (vdd_y - 1.40, vdd_y - 1.27))
    sl_y = vdd_y - 1.08
    low_bl_y = vdd_y - 1.59
    isob_y = low_bl_y - 0.37
    pchb_y = isob_y - 0.46
    vss_y = pchb_y - 0.39
    height = vdd_y + 1.11

    # device column: pull-up (W 0.5) over two isolation fingers (W 0.4 each)
    precharge_box(d, "Activ", left, bridge[0], left + 0.50, vdd_y + 0.15)
    precharge_box(d, "Activ", left, low_bl_y - 0.15, left + 0.40, bridge[0])
    for y in (vdd_y, bl_y, sl_y, low_bl_y):
        d.contact(cx, y)
        d.contact(precharge_mirror(cx), y)

    # equaliser between the two BL drains, gated by a PCHB branch down the middle;
    # the BL row is stretched so that the bridge keeps 0.07 from both gates' poly
    d.box("Activ", left + 0.50, bridge[0], precharge_mirror(left + 0.50), bridge[1])
    d.box("GatPoly", left - 0.18, pchb_gate[0], precharge_mirror(left - 0.18), pchb_gate[1])
    d.box("GatPoly", middle - 0.065, pchb_y, middle + 0.065, pchb_gate[1])
    d.poly_contact(middle, pchb_y, metal=False)

    # isolation fingers joined outside the column and taken down to ISOB
    isob_x = 1.115
    bar = (left + 0.47, left + 0.60)
    for low, high in iso_gates:
        precharge_box(d, "GatPoly", left - 0.18, low, bar[1], high)
    precharge_box(d, "GatPoly", bar[0], isob_y, bar[1], iso_gates[0][1])
    for x in (isob_x, precharge_mirror(isob_x)):
        d.poly_contact(x, isob_y, metal=False)

    # BL: upper drain to the bitline, lower drain through the outer strap
    strap = PRECHARGE_STRAP_X
    precharge_box(d, "Metal1", strap - 0.08, bl_y - 0.105, cx + 0.13, bl_y + 0.105)
    precharge_box(d, "Metal1", strap - 0.08, low_bl_y - 0.08, cx + 0.13, low_bl_y + 0.08)
    precharge_box(d, "Metal1", strap - 0.08, low_bl_y, strap + 0.08, bl_y)

    # SL: middle drain down to the sense amplifier
    precharge_box(d, "Metal1", LEFT - 0.105, sl_y - 0.145, cx + 0.13, sl_y + 0.145)

    for x in (LEFT, RIGHT):
        d.via1(x, bl_y)
        d.via1(x, sl_y)
        d.box("Metal2", x - 0.10, bl_y - 0.145, x + 0.10, height)
        d.box("Metal2", x - 0.10, 0, x + 0.10, sl_y + 0.145)

    # horizontal lines
    d.box("Metal1", 0, vdd_y - 0.13, WIDTH, vdd_y + 0.13)
    d.box("Metal1", 0, isob_y - 0.08, WIDTH, isob_y + 0.08)
    d.box("Metal1", 0, pchb_y - 0.08, WIDTH, pchb_y + 0.08)
    d.box("Metal1", 0, vss_y - 0.13, WIDTH, vss_y + 0.13)

    # well tie above the rail, because pSD must keep 0.30 around the PCHB gates'
    # ends and 0.03 off the tie
    tie = (vdd_y + 0.10, vdd_y + 0.52)
    d.box("Activ", middle - 0.15, tie[0], middle + 0.15, tie[1])
    d.contact(middle, vdd_y + 0.31)
    d.box("Metal1", middle - 0.08, vdd_y, middle + 0.08, vdd_y + 0.44)

    # substrate tie on VSS, below the well
    d.box("Activ", middle - 0.35, vss_y - 0.15, middle + 0.35, vss_y + 0.15)
    d.contact(middle - 0.17, vss_y)
    d.contact(middle + 0.17, vss_y)
    d.box("pSD", middle - 0.40, vss_y - 0.18, middle + 0.40, vss_y + 0.18)

    # implant, cut back around the well tie, and well
    psd_low = low_bl_y - 0.15 - 0.18
    psd_high = vdd_y + 0.33
    notch = (middle - 0.18, middle + 0.18)
    d.box("pSD", left - 0.30, psd_low, precharge_mirror(left - 0.30), vdd_y + 0.07)
    precharge_box(d, "pSD", left - 0.30, vdd_y + 0.07, notch[0], psd_high)
    d.box("NWell", 0.35, low_bl_y - 0.15 - 0.31, WIDTH - 0.35, tie[1] + 0.24)

    # ports
    for name, x, y in (("BL", LEFT, height - 0.2), ("BLB", RIGHT, height - 0.2),
                       ("SL", LEFT, 0.2), ("SLB", RIGHT, 0.2)):
        d.label("Metal2.text", name, x, y)
    for name, y in (("VDD", vdd_y), ("ISOB", isob_y), ("PCHB", pchb_y), ("VSS", vss_y)):
        d.label("Metal1.text", name, 0.2, y)
    return d.cell


SENSEAMP_MIDDLE = WIDTH / 2

# device sizes of the schematic, um
SENSEAMP_INPUT_L = 0.5          # XNin, XNinb: two 1 um fingers each, one per band
SENSEAMP_LOAD_L = 0.15          # XPld, XPldb: likewise
SENSEAMP_FINGER_W = 1.0
SENSEAMP_SMALL_L = 0.13
SENSEAMP_TAIL_W = 1.0
SENSEAMP_NAND_PW, SENSEAMP_NAND_PL = 0.3, 0.2   # XPs1, XPs2, XPr1, XPr2
SENSEAMP_NAND_NW = 0.5                          # XNs1, XNs2, XNr1, XNr2
SENSEAMP_PO_W, SENSEAMP_PO_L = 1.0, 0.2         # Q driver
SENSEAMP_NO_W = 0.4
SENSEAMP_HEIGHT = 15.14

# band rows: drain | gate | shared middle | gate | drain, both bands on the same x
SENSEAMP_GATE_IN = 0.32         # middle strip half width, leaves 0.07 beside the tail column
SENSEAMP_END = 0.34             # gate to Activ end across a contact
SENSEAMP_EDGE_LANE = 0.205      # Metal3 straps along both cell edges
SENSEAMP_HEAD = 0.15            # half a contact head
SENSEAMP_DUMMY_GAP = 0.21       # left VDD stub to the tail strap, sets the SL/SLB balance
SENSEAMP_TAIL_MIRROR = 0.33     # tail pad beside SLB, nulls the offset
SENSEAMP_VDD_MIRROR = 0.72      # VDD pad beside SL, the least Metal2 area allows


def senseamp_band_x(length):
    """x of a band row: (left drain contact, left gate, right gate, right drain contact, Activ ends)."""
    x0 = SENSEAMP_MIDDLE
    inner = SENSEAMP_GATE_IN
    outer = inner + length
    left_gate = (x0 - outer, x0 - inner)
    right_gate = (x0 + inner, x0 + outer)
    drain = outer + SENSEAMP_END - SENSEAMP_HEAD
    return x0 - drain, left_gate, right_gate, x0 + drain, (x0 - outer - SENSEAMP_END, x0 + outer + SENSEAMP_END)


def senseamp_contacts(w):
    count = max(1, int((w - 0.14 + 0.18) / 0.34 + 1e-9))
    return [(k - (count - 1) / 2) * 0.34 for k in range(count)]


def senseamp_strip(d, x, bottom, w, low=None, high=None):
    """Contacts down one diffusion and their Metal1, stretched to low or high."""
    middle = bottom + w / 2
    offsets = senseamp_contacts(w)
    for o in offsets:
        d.contact(x, middle + o)
    y1 = min(middle + offsets[0] - 0.13, low if low is not None else 1e9)
    y2 = max(middle + offsets[-1] + 0.13, high if high is not None else -1e9)
    d.box("Metal1", x - 0.08, y1, x + 0.08, y2)
    return [middle + o for o in offsets]


def senseamp_via(d, x, y, across=True):
    """Via1 with its Metal1 and Metal2; the Metal1 end caps lie across x (or along it)."""
    d.via1(x, y)
    wide, narrow = 0.145, 0.105
    mx, my = (wide, narrow) if across else (narrow, wide)
    d.box("Metal1", x - mx, y - my, x + mx, y + my)
    d.box("Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def senseamp_stack(d, x, y, up=True):
    """Via1 and Via2 on one Metal2 pad, for the supply and tail straps on Metal3."""
    d.via1(x, y)
    d.box("Metal2", x - 0.1, y - 0.36 if up else y - 0.6, x + 0.1, y + 0.6 if up else y + 0.36)
    via2 = y + 0.4 if up else y - 0.4
    d.via2(x, via2)
    return via2


def draw_senseamp(layout):
    d = Drawing(layout, "senseamp")
    x0 = SENSEAMP_MIDDLE
    w = SENSEAMP_FINGER_W
    lane_left, lane_right = SENSEAMP_EDGE_LANE, WIDTH - SENSEAMP_EDGE_LANE
    n_drain_l, n_gate_l, n_gate_r, n_drain_r, n_ends = senseamp_band_x(SENSEAMP_INPUT_L)
    p_drain_l, p_gate_l, p_gate_r, p_drain_r, p_ends = senseamp_band_x(SENSEAMP_LOAD_L)

    # y from the top edge down (the cell is moved up at the end)
    p1_top = -1.06
    p1_bottom = p1_top - w
    head_slb1 = p1_bottom - 0.27
    head_sl1 = head_slb1 - 0.39
    n1_top = head_sl1 - 0.23
    n1_bottom = n1_top - w
    n2_top = n1_bottom - 0.54
    n2_bottom = n2_top - w
    head_sl2 = n2_bottom - 0.27
    head_slb2 = head_sl2 - 0.52
    p2_top = head_slb2 - 0.26
    p2_bottom = p2_top - w

    # top rail and well ties
    rail = (p1_top + 0.18, p1_top + 0.54)
    rail_y = sum(rail) / 2
    d.box("Metal1", 0, rail[0], WIDTH, rail[1])
    d.label("Metal1.text", "VDD", 0.3, rail_y)
    for x1, x2 in ((0.24, 0.66), (WIDTH - 0.66, WIDTH - 0.24)):
        d.box("Activ", x1, rail_y - 0.15, x2, rail_y + 0.15)
        d.contact((x1 + x2) / 2, rail_y)
    nwell_top = rail_y + 0.15 + 0.24
    strap_top = senseamp_stack(d, lane_right, rail_y, up=False)
    dummy_top = senseamp_stack(d, lane_left, rail_y, up=False)

    # upper band: loads over the input pair, A (drain SL, gate SLB) left, B right
    d.box("Activ", p_ends[0], p1_bottom, p_ends[1], p1_top)
    d.box("Activ", n_ends[0], n1_bottom, n_ends[1], n1_top)
    senseamp_strip(d, x0, p1_bottom, w, high=rail[0] + 0.1)
    for x in (p_drain_l, p_drain_r):
        senseamp_strip(d, x, p1_bottom, w)
    for x in (n_drain_l, n_drain_r):
        senseamp_strip(d, x, n1_bottom, w)
    senseamp_via(d, p_drain_l, p1_bottom + w / 2)
    senseamp_via(d, p_drain_r, p1_bottom + w / 2)
    senseamp_via(d, 0.62, n1_bottom + w / 2)
    senseamp_via(d, WIDTH - 0.62, n1_bottom + w / 2)
    # each input gate stays wide up to 0.08 under the loads, where its contact sits
    for (nx1, nx2), (px1, px2) in ((n_gate_l, p_gate_l), (n_gate_r, p_gate_r)):
        d.box("GatPoly", nx1, n1_bottom - 0.18, nx2, p1_bottom - 0.08)
        d.box("GatPoly", px1, p1_bottom - 0.18, px2, p1_top + 0.18)

    # SLB to the left gates on Metal1, SL to the right gates on Metal2
    slb_contact = n_gate_l[1] - 0.15
    d.contact(slb_contact, head_slb1)
    d.box("Metal1", slb_contact - 0.13, head_slb1 - 0.08, WIDTH - 0.495, head_slb1 + 0.08)
    senseamp_via(d, WIDTH - 0.64, head_slb1)
    sl_contact = n_gate_r[0] + 0.15
    sl_via = 1.82
    d.contact(sl_contact, head_sl1)
    d.via1(sl_via, head_sl1)
    d.box("Metal1", sl_via - 0.145, head_sl1 - 0.11, sl_contact + 0.14, head_sl1 + 0.11)
    d.box("Metal2", LEFT - 0.1, head_sl1 - 0.1, sl_via + 0.145, head_sl1 + 0.1)

    # upper well and implant; the implant steps back from the ties over the drains
    well_bottom = n1_top + 0.44
    d.box("NWell", 0, well_bottom, WIDTH, nwell_top)
    d.box("pSD", p_ends[0] - 0.18, well_bottom, p_ends[1] + 0.18, p1_top + 0.18)
    d.box("pSD", p_gate_l[0] - 0.30, p1_top, p_gate_r[1] + 0.30, p1_top + 0.30)

    # tail: the middle strips joined by a column, out to the left strap
    d.box("Activ", x0 - 0.25, n2_top, x0 + 0.25, n1_bottom)
    tail_y = (n1_bottom + n2_top) / 2
    d.contact(x0, tail_y)
    d.box("Metal1", lane_left - 0.105, tail_y - 0.145, lane_left + 0.105, tail_y + 0.145)
    d.box("Metal1", lane_left - 0.105, tail_y - 0.105, lane_right + 0.105, tail_y + 0.105)
    d.box("Metal1", lane_right - 0.105, tail_y - 0.145, lane_right + 0.105, tail_y + 0.145)
    tail_high = senseamp_stack(d, lane_left, tail_y, up=False)

    # The tail strap and its stack sit beside SL only, and the tail falls while SL and
    # SLB split, so a tail pad beside SLB mirrors them. Its length nulls the offset.
    d.via1(lane_right, tail_y)
    d.box("Metal2", lane_right - 0.1, tail_y - 0.6, lane_right + 0.1, tail_y + 0.36 + SENSEAMP_TAIL_MIRROR)

    # lower band: input pair over the loads, B (drain SLB, gate SL) left, A right
    d.box("Activ", n_ends[0], n2_bottom, n_ends[1], n2_top)
    d.box("Activ", p_ends[0], p2_bottom, p_ends[1], p2_top)
    n_rows = senseamp_strip(d, n_drain_l, n2_bottom, w)
    senseamp_strip(d, n_drain_r, n2_bottom, w)
    p_rows = senseamp_strip(d, p_drain_l, p2_bottom, w)
    senseamp_strip(d, p_drain_r, p2_bottom, w)
    strap_l, strap_r = 0.30, WIDTH - 0.30
    for strap, n_drain, p_drain in ((strap_l, n_drain_l, p_drain_l), (strap_r, n_drain_r, p_drain_r)):
        d.box("Metal1", min(strap, n_drain) - 0.08, n_rows[0] - 0.08, max(strap, n_drain) + 0.08, n_rows[0] + 0.08)
        d.box("Metal1", min(strap, p_drain) - 0.08, p_rows[-1] - 0.08, max(strap, p_drain) + 0.08, p_rows[-1] + 0.08)
        d.box("Metal1", strap - 0.08, p_rows[-1] - 0.08, strap + 0.08, n_rows[0] + 0.08)
        d.box("Metal1", min(strap, n_drain) - 0.08, n2_bottom + 0.03, max(strap, n_drain) + 0.08, n_rows[0] + 0.08)

    # SL: left gates and the right drains on one Metal1 track
    d.contact(n_gate_l[0] + 0.15, head_sl2)
    d.via1(LEFT, head_sl2)
    d.box("Metal1", LEFT - 0.145, head_sl2 - 0.105, strap_r + 0.08, head_sl2 + 0.105)

    # SLB: right gates, and the left drains through a Metal2 crossing
    slb_gate = n_gate_r[1] - 0.15
    d.contact(slb_gate, head_slb2)
    d.via1(RIGHT, head_slb2)
    d.box("Metal1", slb_gate - 0.15, head_slb2 - 0.11, RIGHT + 0.18, head_slb2 + 0.11)
    slb_cross = 0.62
    d.via1(slb_cross, head_slb2)
    d.box("Metal1", strap_l - 0.08, head_slb2 - 0.105, slb_cross + 0.145, head_slb2 + 0.105)
    d.box("Metal2", slb_cross - 0.1, head_slb2 - 0.1, RIGHT + 0.1, head_slb2 + 0.1)
    d.box("Metal2", slb_cross - 0.1, head_slb2 - 0.145, slb_cross + 0.1, head_slb2 + 0.145)

    # Output latch: the NAND on SL (XPr, XNr, output rst) on the left and the NAND on
    # SLB (XPs, XNs, output set) on the right, mirror images about the middle, so that
    # SL and SLB carry the same gates. p+ diffusion keeps 0.31 from the cell's sides
    # (NW.c), too narrow for the four pMOS in one row, so they take two rows:
    #   input row: VDD | input | output, one piece a side
    #   cross row: output | cross gate | VDD (shared) | cross gate | output
    #   nMOS row:  VSS | input | series node | cross gate | output, one piece a side
    # The input nMOS sits at the foot of the stack, on VSS, so that its channel and its
    # load on the sense node do not depend on the latch state. VSS is at the cell's
    # sides and the two outputs face each other 0.30 apart in the middle. Each input
    # gate steps out past the cross row's ends and runs straight down; each cross gate
    # jogs outward under the cross row to its nMOS.
    side = (lambda x: x, lambda x: WIDTH - x)
    pl, nl = SENSEAMP_NAND_PL, SENSEAMP_SMALL_L
    input_vdd = 0.46
    input_gate = (input_vdd + 0.19, input_vdd + 0.19 + pl)
    input_out = input_gate[1] + 0.19
    cross_gate = (x0 - 0.19 - pl, x0 - 0.19)
    cross_out = cross_gate[0] - 0.19
    n_input = (cross_out - 0.15 - 0.07 - nl, cross_out - 0.15 - 0.07)
    n_cross = (n_input[1] + 0.18, n_input[1] + 0.18 + nl)
    n_vss = n_input[0] - 0.19
    n_out = n_cross[1] + 0.19
    above = (input_gate[1] - nl, input_gate[1])      # input poly above its row

    # y: lower band, jog, VDD rail over the well ties, input row, cross row, the two
    # cross tracks (set above rst), nMOS row
    jog = (p2_bottom - 0.21, p2_bottom - 0.08)
    input_top = p2_bottom - 0.97
    input_bottom = input_top - SENSEAMP_NAND_PW
    input_head = input_top - SENSEAMP_NAND_PW / 2
    well_tie = (input_top + 0.34, input_top + 0.76)
    tie_y = sum(well_tie) / 2
    rail2 = (tie_y - 0.15, tie_y + 0.15)
    cross_top = input_bottom - 0.25
    cross_bottom = cross_top - SENSEAMP_NAND_PW
    cross_head = cross_top - SENSEAMP_NAND_PW / 2
    set_y = cross_bottom - 0.26
    rst_y = set_y - 0.48
    n_top = rst_y - 0.22
    n_bottom = n_top - SENSEAMP_NAND_NW
    n_head = n_top - SENSEAMP_NAND_NW / 2

    for f, (nx1, nx2), (px1, px2) in ((side[0], n_gate_l, p_gate_l), (side[1], n_gate_r, p_gate_r)):
        # lower band gates, the left one on SL and the right one on SLB, along the jog
        # to the input gates
        d.box("GatPoly", nx1, p2_top + 0.08, nx2, n2_top + 0.18)
        d.box("GatPoly", px1, jog[0], px2, p2_top + 0.18)
        d.box("GatPoly", min(px1, px2, f(above[0]), f(above[1])), jog[0],
              max(px1, px2, f(above[0]), f(above[1])), jog[1])
        d.box("GatPoly", f(above[0]), input_top + 0.18, f(above[1]), jog[1])
        d.box("GatPoly", f(input_gate[0]), input_bottom - 0.18, f(input_gate[1]), input_top + 0.18)
        d.box("GatPoly", f(n_input[0]), n_bottom - 0.18, f(n_input[1]), input_bottom - 0.07)
        d.box("GatPoly", f(cross_gate[0]), cross_bottom - 0.18, f(cross_gate[1]), cross_top + 0.18)
        d.box("GatPoly", f(n_cross[0]), set_y - 0.15, f(cross_gate[1]), set_y + 0.15)
        d.box("GatPoly", f(n_cross[0]), n_bottom - 0.18, f(n_cross[1]), set_y)

        # diffusion and contacts
        d.box("Activ", f(input_vdd - 0.15), input_bottom, f(input_out + 0.15), input_top)
        for x, y in ((input_vdd, input_head), (input_out, input_head), (cross_out, cross_head),
                     (n_vss, n_head), (n_out, n_head), (input_vdd, tie_y)):
            d.contact(f(x), y)
        d.box("Activ", f(input_vdd - 0.15), well_tie[0], f(input_vdd + 0.15), well_tie[1])
        d.box("Activ", f(n_vss - 0.15), n_bottom, f(n_out + 0.15), n_top)

        # Metal1: VDD up to the rail, each output's input and cross drains together
        d.box("Metal1", f(input_vdd - 0.08), input_head - 0.13, f(input_vdd + 0.08), rail2[0] + 0.05)
        d.box("Metal1", f(input_out - 0.08), cross_head - 0.13, f(input_out + 0.08), input_head + 0.13)
        d.box("Metal1", f(cross_out - 0.08), cross_head - 0.13, f(input_out + 0.08), cross_head + 0.13)
    d.box("Activ", cross_out - 0.15, cross_bottom, WIDTH - cross_out + 0.15, cross_top)
    d.contact(x0, cross_head)
    d.box("Metal1", x0 - 0.08, cross_head - 0.13, x0 + 0.08, rail2[0] + 0.05)

    # SL and SLB lines from the top edge
    d.box("Metal2", LEFT - 0.1, head_sl2 - 0.145, LEFT + 0.1, 0)
    d.box("Metal2", RIGHT - 0.1, head_slb2 - 0.145, RIGHT + 0.1, 0)
    d.label("Metal2.text", "SL", LEFT, -0.2)
    d.label("Metal2.text", "SLB", RIGHT, -0.2)

    # VDD rail over the well ties: the lower band's middle and the latch's sources
    d.box("Metal1", 0, rail2[0], WIDTH, rail2[1])
    senseamp_strip(d, x0, p2_bottom, w, low=rail2[0] + 0.05)
    senseamp_stack(d, lane_right, tie_y)

    # Cross-coupling on two Metal1 tracks that never meet: set's upper track from a pad
    # on the left cross gate out to the set drains, rst's lower track from the rst
    # drains to a pad on the right cross gate. That pad reaches in toward the middle so
    # that the lower track ends 0.18 short of set's line from its nMOS drain. rst goes
    # down to XNo on Metal2 from its nMOS drain.
    set_gate = cross_gate[1] + 0.015
    rst_gate = WIDTH - n_out - 0.08 - 0.18 - 0.13
    d.box("GatPoly", set_gate - 0.18, set_y - 0.15, set_gate + 0.15, set_y + 0.15)
    d.box("GatPoly", rst_gate - 0.15, rst_y - 0.15, WIDTH - n_cross[0], rst_y + 0.15)
    d.contact(set_gate, set_y)
    d.contact(rst_gate, rst_y)
    d.box("Metal1", cross_out - 0.08, rst_y - 0.08, rst_gate + 0.13, rst_y + 0.08)
    d.box("Metal1", cross_out - 0.08, rst_y - 0.08, cross_out + 0.08, cross_head + 0.13)
    d.box("Metal1", n_out - 0.08, n_head - 0.13, n_out + 0.08, rst_y + 0.08)
    d.box("Metal1", set_gate - 0.13, set_y - 0.08, WIDTH - cross_out + 0.08, set_y + 0.08)
    d.box("Metal1", WIDTH - cross_out - 0.08, set_y - 0.08, WIDTH - cross_out + 0.08, cross_head + 0.13)
    d.box("Metal1", WIDTH - n_out - 0.08, n_head - 0.13, WIDTH - n_out + 0.08, set_y + 0.08)
    senseamp_via(d, n_out, rst_y)
    d.box("Metal1", cross_out - 0.08, rst_y - 0.105, n_out, rst_y + 0.105)   # no M1.b notch
    d.box("Metal2", n_out - 0.1, rst_y - 0.145, x0 + 0.1, rst_y + 0.145)

    # lower well; pSD with a notch at each side for the n+ well ties (pSD.i and pSD.d1)
    d.box("NWell", 0, cross_bottom - 0.48, WIDTH, p2_top + 0.45)
    notch = (input_top + 0.31, well_tie[1] + 0.03)
    notch_x = input_vdd + 0.15 + 0.03
    d.box("pSD", 0, notch[1], WIDTH, p2_top + 0.45)
    d.box("pSD", notch_x, notch[0], WIDTH - notch_x, notch[1])
    d.box("pSD", 0, cross_bottom - 0.30, WIDTH, notch[0])

    # ground rail
    vss = (n_bottom - 0.32, n_bottom - 0.06)
    vss_y = sum(vss) / 2
    d.box("Metal1", 0, vss[0], WIDTH, vss[1])
    d.label("Metal1.text", "VSS", 0.3, vss_y)
    for x in (n_vss, WIDTH - n_vss):
        d.box("Metal1", x - 0.08, vss[1] - 0.05, x + 0.08, n_head + 0.13)

    # XNtail on SAE (tail | gate | VSS); XNo on rst (VSS | gate | Q) to its right, with
    # the substrate tie abutted to its source (pSD.e) under the middle
    s_top = vss[0] - 0.25
    tail_c, vss_c = 0.50, 1.01
    nt = (tail_c + 0.19, tail_c + 0.19 + SENSEAMP_SMALL_L)
    d.box("Activ", tail_c - 0.15, s_top - SENSEAMP_TAIL_W, vss_c + 0.15, s_top)
    rows = senseamp_strip(d, tail_c, s_top - SENSEAMP_TAIL_W, SENSEAMP_TAIL_W)
    senseamp_strip(d, vss_c, s_top - SENSEAMP_TAIL_W, SENSEAMP_TAIL_W, high=vss[0] + 0.05)
    d.box("Metal1", lane_left - 0.105, rows[1] - 0.145, tail_c + 0.08, rows[1] + 0.145)
    tail_low = senseamp_stack(d, lane_left, rows[1])

    q_c = 2.405                      # Q contacts of XNo and XPo, one Metal2 lane
    po = (q_c - 0.19 - SENSEAMP_PO_L, q_c - 0.19)
    po_vdd = po[0] - 0.19
    no = (sum(po) / 2 - SENSEAMP_SMALL_L / 2, sum(po) / 2 + SENSEAMP_SMALL_L / 2)
    no_vss = no[0] - 0.19
    no_bottom = s_top - SENSEAMP_NO_W
    no_y = s_top - SENSEAMP_NO_W / 2
    sub_psd = (vss_c + 0.15 + 0.18, no_vss - 0.08 - 0.09)
    d.box("Activ", x0 - 0.15, no_bottom, q_c + 0.15, s_top)
    d.box("pSD", sub_psd[0], vss[0] - 0.72, sub_psd[1], vss[0])
    for x in (x0, no_vss, q_c):
        d.contact(x, no_y)
    d.box("Metal1", x0 - 0.08, no_y - 0.13, no_vss + 0.08, vss[0] + 0.05)
    senseamp_via(d, q_c, no_y)
    d.box("Metal1", q_c - 0.145, s_top - 0.36, q_c + 0.145, s_top - 0.04)

    # rst down from its track on Metal2 to a pad under XNo, on the gate poly of XNo and XPo
    rst_pad = no_bottom - 0.22
    d.box("GatPoly", x0 - 0.15, rst_pad - 0.15, no[1], rst_pad + 0.15)
    d.contact(x0, rst_pad)
    senseamp_via(d, x0, rst_pad)
    d.box("Metal1", vss_c + 0.08 + 0.19, rst_pad - 0.14, x0 + 0.145, rst_pad + 0.105)   # M1.a area
    d.box("Metal2", x0 - 0.1, rst_pad, x0 + 0.1, rst_y)

    # SAE: the tail gate, contacted on the SAE line
    sae_y = s_top - SENSEAMP_TAIL_W - 0.30
    d.box("GatPoly", nt[0], sae_y, nt[1], s_top + 0.18)
    d.poly_contact(sum(nt) / 2, sae_y, metal=False)
    d.box("Metal1", 0, sae_y - 0.13, WIDTH, sae_y + 0.13)
    d.label("Metal1.text", "SAE", 0.3, sae_y)

    # XPo in its own well under the SAE line: VDD | gate | Q, VDD rail and well tie below
    well3_top = s_top - SENSEAMP_TAIL_W - 0.31
    po_top = well3_top - 0.31
    po_bottom = po_top - SENSEAMP_PO_W
    d.box("Activ", po_vdd - 0.15, po_bottom, q_c + 0.15, po_top)
    d.box("GatPoly", no[0], po_top + 0.18, no[1], s_top + 0.18)
    d.box("GatPoly", po[0], po_bottom - 0.18, po[1], po_top + 0.18)
    rail3 = (po_bottom - 0.45, po_bottom - 0.15)
    rail3_y = sum(rail3) / 2
    d.box("Metal1", 0, rail3[0], WIDTH, rail3[1])
    senseamp_strip(d, po_vdd, po_bottom, SENSEAMP_PO_W, low=rail3[1] - 0.05)
    q_rows = senseamp_strip(d, q_c, po_bottom, SENSEAMP_PO_W)
    senseamp_via(d, q_c, q_rows[1])
    tie3 = (0.40, 0.82)              # left, clear of XPo's implant
    d.box("Activ", tie3[0], rail3[0], tie3[1], rail3[1])
    d.contact(sum(tie3) / 2, rail3_y)
    d.box("NWell", 0, rail3[0] - 0.24, WIDTH, well3_top)
    d.box("pSD", po_vdd - 0.33, po_bottom - 0.30, q_c + 0.33, po_top + 0.30)
    strap_low = senseamp_stack(d, lane_right, rail3_y)

    # Q: down its lane past the SAE line, then to the pin at the bottom edge
    bottom = -SENSEAMP_HEIGHT
    assert rail3[0] - 0.24 - 0.31 >= bottom - 1e-9, "senseamp taller than SENSEAMP_HEIGHT"
    d.box("Metal2", q_c - 0.1, rail3_y - 0.1, q_c + 0.1, no_y)
    d.box("Metal2", x0 - 0.1, rail3_y - 0.1, q_c + 0.1, rail3_y + 0.1)
    d.box("Metal2", x0 - 0.1, bottom, x0 + 0.1, rail3_y + 0.1)
    d.label("Metal2.text", "Q", x0, bottom + 0.2)

    # straps on Metal3 along the edges: VDD right, tail left, and a VDD stub over the
    # upper band that mirrors the right strap for SL, with a Metal2 pad that balances
    # the tail pad beside SLB
    d.box("Metal3", lane_right - 0.1, strap_low - 0.145, lane_right + 0.1, strap_top + 0.145)
    d.box("Metal3", lane_left - 0.1, tail_low - 0.145, lane_left + 0.1, tail_high + 0.145)
    d.box("Metal3", lane_left - 0.1, tail_high + 0.145 + SENSEAMP_DUMMY_GAP, lane_left + 0.1, dummy_top + 0.145)
    pad = (tail_y + 0.36 + 0.21, tail_y + 0.36 + 0.21 + SENSEAMP_VDD_MIRROR)
    d.box("Metal2", lane_left - 0.1, pad[0], lane_left + 0.1, pad[1])
    d.via2(lane_left, pad[1] - 0.15)

    d.cell.transform(db.Trans(0, round(-bottom / layout.dbu)))
    return d.cell


# write driver sizes, um: the drawing follows them
WDRIVER_PULL_W = 1.5             # each bitline pull-down, drawn as two fingers
WDRIVER_PULL_L = 0.13
WDRIVER_ENABLE_W = 1.5
WDRIVER_ENABLE_L = 0.13
WDRIVER_INV_N = (0.15, 0.13)
WDRIVER_INV_P = (0.6, 0.13)      # folded in two once wider than a contact head

WDRIVER_HEAD = 0.30              # Activ around one contact
WDRIVER_EDGE = 0.35              # wells and Activ from the cell edges


def wdriver_contact_column(d, x, bottom, top):
    """Contacts up an Activ column, centred between bottom and top."""
    pitch = 0.34
    count = int((top - bottom - 0.14 + 0.18) / pitch + 1e-6)
    first = (bottom + top) / 2 - (count - 1) * pitch / 2
    for i in range(count):
        d.contact(x, first + i * pitch)
    return first


def wdriver_contact_row(d, y, left, right):
    """Contacts along an Activ row, spread evenly over it."""
    count = int((right - left - 0.14 + 0.18) / 0.34 + 1e-6)
    span = right - left - 0.30
    for i in range(count):
        d.contact(left + 0.15 + i * span / (count - 1), y)


def wdriver_via_column(d, x, bottom, top):
    """Via1 cuts from bottom to top, both included, spread evenly."""
    count = int((top - bottom) / 0.41 + 1e-6) + 1
    for i in range(count):
        d.via1(x, bottom + (i * (top - bottom) / (count - 1) if count > 1 else 0))


def wdriver_gate_offset(width):
    """Contact centre to gate edge; a channel narrower than its heads keeps them 0.07 off the gate."""
    return 0.19 if width >= WDRIVER_HEAD - 1e-6 else 0.22


def wdriver_strip(d, y, contacts, width):
    """A horizontal-channel device row: heads on the contacts, the channel band between them."""
    head = max(width, WDRIVER_HEAD)
    d.box("Activ", contacts[0], y - width / 2, contacts[-1], y + width / 2)
    for x in contacts:
        d.box("Activ", x - 0.15, y - head / 2, x + 0.15, y + head / 2)
        wdriver_contact_column(d, x, y - head / 2, y + head / 2)


def draw_wdriver(layout):
    d = Drawing(layout, "wdriver")
    middle = DL_X
    finger = WDRIVER_PULL_W / 2
    inv_n_w, inv_n_l = WDRIVER_INV_N
    inv_p_w, inv_p_l = WDRIVER_INV_P

    # x of the pull-down contacts: foot | BL | foot | BLB | foot, one gate between each
    pitch = 2 * 0.19 + WDRIVER_PULL_L
    columns = [middle + k * pitch for k in (-2, -1, 0, 1, 2)]
    gates = [x + 0.19 for x in columns[:4]]
    if columns[0] - 0.15 < WDRIVER_EDGE - 1e-6:
        raise ValueError("bitline pull-downs too long for the column")
    bl_drain, blb_drain = columns[1], columns[3]

    # pMOS row from the right: well tie abutting the last source, sources on both ends
    p_fingers = 1 if inv_p_w <= WDRIVER_HEAD + 1e-6 else 2
    p_width = inv_p_w / p_fingers
    p_head = max(p_width, WDRIVER_HEAD)
    p_offset = wdriver_gate_offset(p_width)
    nwell_right = WIDTH - WDRIVER_EDGE
    tie_right = nwell_right - 0.24
    well_tie = tie_right - 0.15
    psd_edge = well_tie - 0.17
    p_contacts = [psd_edge - 0.17]
    p_gates = []
    for _ in range(p_fingers):
        right = p_contacts[0] - p_offset
        p_gates.insert(0, right - inv_p_l)
        p_contacts.insert(0, right - inv_p_l - p_offset)
    p_drains = p_contacts[-2::-2]
    p_sources = p_contacts[-1::-2]
    nwell_left = p_contacts[0] - 0.15 - 0.31
    if nwell_left < WDRIVER_EDGE - 1e-6:
        raise ValueError("inverter pMOS too wide for the column")
    dl_gate = p_gates[-1] + inv_p_l

    # nMOS of the inverter on the same DL poly, drain left
    n_offset = wdriver_gate_offset(inv_n_w)
    n_drain = dl_gate - inv_n_l - n_offset
    n_source = dl_gate + n_offset
    n_head = max(inv_n_w, WDRIVER_HEAD)

    # y of the rows, um, from the bottom: VDD, pMOS, DL tap, nMOS, bitline pull-downs
    # (pull), enable device (enable), WEN at the top
    vdd = (0.24, 0.50)
    p_bottom = WDRIVER_EDGE + 0.31
    p_top = p_bottom + p_head
    pmos_y = (p_bottom + p_top) / 2
    nwell_top = p_top + 0.31
    dl_tap = p_top + 0.265
    nmos_y = nwell_top + 0.31 + n_head / 2
    pull = nmos_y + max(n_head / 2, 0.22) + 0.30
    enable = pull + finger + 0.25
    enable_gate = (enable + 0.34, enable + 0.34 + WDRIVER_ENABLE_L)
    enable_source = enable_gate[1] + 0.19
    height = enable_source + 0.15 + 0.70
    vss = (enable_source - 0.10, enable_source + 0.16)
    wen = (height - 0.51, height - 0.31)

    # bitlines and their jogs over the drains
    for x, drain in ((LEFT, bl_drain), (RIGHT, blb_drain)):
        d.box("Metal2", x - 0.10, 0, x + 0.10, height)
        outer = x - 0.10 if x < middle else x + 0.10
        inner = drain + (0.10 if x < middle else -0.10)
        d.box("Metal2", outer, pull + 0.055, inner, pull + finger + 0.005)

    # bitline pull-downs: foot | dlb | BL | dlb | foot | DL | BLB | DL | foot
    d.box("Activ", columns[0] - 0.15, pull, columns[-1] + 0.15, pull + finger)
    for x in gates:
        d.box("GatPoly", x, pull - 0.20, x + WDRIVER_PULL_L, pull + finger + 0.18)
    for x in columns[::2]:
        lowest = wdriver_contact_column(d, x, pull, pull + finger)
        d.box("Metal1", x - 0.08, lowest - 0.13, x + 0.08, enable + 0.10)
    for x in (bl_drain, blb_drain):
        lowest = wdriver_contact_column(d, x, pull, pull + finger)
        d.box("Metal1", x - 0.105, min(lowest - 0.13, pull + 0.055), x + 0.105, pull + finger + 0.005)
        wdriver_via_column(d, x, pull + 0.20, pull + finger - 0.14)

    # gate straps under the pull-downs: dlb left, DL right
    strap = (pull - 0.20, pull - 0.07)
    d.box("GatPoly", gates[0], strap[0], gates[1] + WDRIVER_PULL_L, strap[1])
    d.box("GatPoly", gates[2], strap[0], gates[3] + WDRIVER_PULL_L, strap[1])

    # enable device, one finger: foot below, VSS above
    enable_half = WDRIVER_ENABLE_W / 2
    if middle - enable_half < WDRIVER_EDGE - 1e-6:
        raise ValueError("enable device too wide for the column")
    d.box("Activ", middle - enable_half, enable, middle + enable_half, enable_source + 0.15)
    wdriver_contact_row(d, enable + 0.15, middle - enable_half, middle + enable_half)
    wdriver_contact_row(d, enable_source, middle - enable_half, middle + enable_half)
    d.box("Metal1", columns[0] - 0.08, enable + 0.03, columns[-1] + 0.08, enable + 0.27)

    # WEN risers outside the enable Activ, contacted on the WEN line
    riser = min(0.515, middle - enable_half - 0.135)
    d.box("GatPoly", riser - 0.065, enable_gate[0], WIDTH - riser + 0.065, enable_gate[1])
    for x in (riser, WIDTH - riser):
        d.box("GatPoly", x - 0.065, enable_gate[0], x + 0.065, sum(wen) / 2)
        d.poly_contact(x, sum(wen) / 2, metal=False)

    # rails and WEN
    d.box("Metal1", 0, vss[0], WIDTH, vss[1])
    d.box("Metal1", 0, wen[0], WIDTH, wen[1])
    d.box("Metal1", 0, vdd[0], WIDTH, vdd[1])

    # inverter pMOS with its abutted well tie, pSD stopping between them
    wdriver_strip(d, pmos_y, p_contacts, p_width)
    d.box("Activ", p_contacts[-1], p_bottom, tie_right, p_top)
    wdriver_contact_column(d, well_tie, p_bottom, p_top)
    psd_left = min(p_contacts[0] - 0.15 - 0.18, p_gates[0] - 0.30)
    d.box("pSD", psd_left, p_bottom - 0.30, psd_edge, p_top + 0.30)
    d.box("NWell", nwell_left, WDRIVER_EDGE, nwell_right, nwell_top)

    # DL poly: pMOS gates joined over the row, up through the nMOS to the right strap
    bar = (p_top + 0.18, p_top + 0.31)
    for x in p_gates:
        d.box("GatPoly", x, p_bottom - 0.18, x + inv_p_l, bar[1])
    d.box("GatPoly", p_gates[0], bar[0], dl_gate + 0.25, bar[1])
    d.box("GatPoly", dl_gate - inv_n_l, bar[0], dl_gate, strap[1])
    if dl_gate < gates[2] + 1e-6:
        raise ValueError("inverter gate misses the DL strap")

    # inverter nMOS
    wdriver_strip(d, nmos_y, [n_drain, n_source], inv_n_w)

    # substrate tie right of the nMOS; its pSD keeps 0.30 from the pull-down gates
    substrate_tie = WIDTH - WDRIVER_EDGE - 0.16
    tie_low = nwell_top + 0.24
    d.box("Activ", substrate_tie - 0.15, tie_low, substrate_tie + 0.15, tie_low + 0.41)
    d.contact(substrate_tie, nmos_y)
    d.box("pSD", substrate_tie - 0.18, tie_low - 0.03, WIDTH - 0.155, tie_low + 0.44)

    # VDD: sources and well tie down to the rail
    for x in p_sources:
        right = well_tie if x == p_contacts[-1] else x
        d.box("Metal1", x - 0.13, vdd[0], right + 0.13, p_top - 0.07)

    # dlb: pMOS drains up to the nMOS drain, then left to a poly contact under the left strap
    for x in p_drains:
        d.box("Metal1", x - 0.08, p_bottom + 0.02, x + 0.08, nmos_y + 0.08)
    dlb_tap = gates[0] - 0.09
    d.box("GatPoly", dlb_tap - 0.15, nmos_y - 0.15, dlb_tap + 0.15, strap[1])
    d.contact(dlb_tap, nmos_y)
    d.box("Metal1", dlb_tap - 0.13, nmos_y - 0.08, max(p_drains + [n_drain]) + 0.08, nmos_y + 0.08)
    d.box("Metal1", n_drain - 0.08, nmos_y - n_head / 2 + 0.02, n_drain + 0.08, nmos_y + n_head / 2 - 0.02)

    # VSS: nMOS source and substrate tie, up the middle on Metal2 to the rail
    vss_via = n_source - 0.13
    d.box("Metal1", vss_via - 0.145, nmos_y - 0.105, substrate_tie + 0.13, nmos_y + 0.105)
    d.via1(vss_via, nmos_y)
    d.box("Metal2", middle - 0.10, nmos_y - 0.145, vss_via + 0.10, nmos_y + 0.145)
    d.box("Metal2", middle - 0.10, nmos_y - 0.145, middle + 0.10, vss[1] + 0.02)
    d.via1(middle, sum(vss) / 2)

    # DL: Metal3 from the bottom edge to a stack onto the poly, right of the DL gate
    tap = dl_gate + 0.10
    d.poly_contact(tap, dl_tap, metal=False)
    d.box("Metal1", tap - 0.15, dl_tap - 0.145, tap + 0.22, dl_tap + 0.145)
    d.via1(tap, dl_tap)
    d.box("Metal2", middle - 0.15, dl_tap - 0.145, tap + 0.10, dl_tap + 0.145)
    d.via2(middle, dl_tap)
    d.box("Metal3", middle - DL_HALF, 0, middle + DL_HALF, dl_tap + 0.145)

    # ports
    d.label("Metal2.text", "BL", LEFT, height - 0.20)
    d.label("Metal2.text", "BLB", RIGHT, height - 0.20)
    d.label("Metal3.text", "DL", middle, 0.20)
    d.label("Metal1.text", "WEN", middle, sum(wen) / 2)
    d.label("Metal1.text", "VSS", middle, sum(vss) / 2)
    d.label("Metal1.text", "VDD", middle, sum(vdd) / 2)
    return d.cell


DRAWERS = {"precharge": draw_precharge, "senseamp": draw_senseamp, "wdriver": draw_wdriver}


def build(name):
    """A layout holding one cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    DRAWERS[name](layout)
    return layout


def build_stack(columns=1):
    """The first columns' cells stacked as they sit under the array, for pictures only.

    The stack is no signed-off cell: each cell is checked alone.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    dbu = layout.dbu
    cells = {name: DRAWERS[name](layout) for name in CELLS}
    stack = layout.create_cell("column_stack")
    origins = column_origins()[:columns]
    y = 0.0
    for name in CELLS:
        height = cells[name].dbbox().top
        y -= height
        for x in origins:
            stack.insert(db.CellInstArray(cells[name].cell_index(), db.Trans(round(x / dbu), round(y / dbu))))
    return layout


def pins(layout, name):
    """Port labels of a cell: name -> list of (layer, x, y) in um."""
    cell = layout.cell(name)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                found.setdefault(text.string, []).append((info.layer, text.x, text.y))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", default=list(CELLS), help="cells to draw")
    parser.add_argument("--folder", default=FOLDER)
    parser.add_argument("--stack", action="store_true",
                        help="also write column_stack.gds, four columns of cells stacked, for their picture")
    args = parser.parse_args(argv)
    os.makedirs(args.folder, exist_ok=True)
    for name in args.cells:
        if name not in DRAWERS:
            parser.error(f"unknown cell {name}")
        layout = build(name)
        path = os.path.join(args.folder, f"{name}.gds")
        layout.write(path)
        box = layout.cell(name).dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um, written to {os.path.relpath(path, ROOT)}")
    if args.stack:
        path = os.path.join(args.folder, "column_stack.gds")
        layout = build_stack(columns=4)
        layout.write(path)
        box = layout.cell("column_stack").dbbox()
        print(f"column_stack: {box.width():.2f} x {box.height():.2f} um, written to {os.path.relpath(path, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
