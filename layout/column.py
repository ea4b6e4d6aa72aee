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
  vertical lines that cross it.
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
SENSEAMP_INPUT_W, SENSEAMP_INPUT_L = 1.0, 0.5        # XNin, XNinb: one finger each of the cross-quad
SENSEAMP_LOAD_W, SENSEAMP_LOAD_L = 1.0, 0.15         # XPld, XPldb
SENSEAMP_TAIL_W, SENSEAMP_TAIL_L = 0.5, 0.13         # XNtail, two fingers
SENSEAMP_SET_W = 1.5                        # XPset, XPrst
SENSEAMP_CLOCK_W = 1.5                      # XPclk, two fingers
SENSEAMP_SMALL_L = 0.13
SENSEAMP_KEEPER_L = 0.2                     # XPq, XPz
SENSEAMP_NI_W, SENSEAMP_NQ_W, SENSEAMP_NZ_W = 0.2, 0.25, 0.15
SENSEAMP_PI_W, SENSEAMP_PQ_W, SENSEAMP_PZ_W = 0.6, 0.3, 0.15

SENSEAMP_END = 0.34       # Activ end to gate, across a contacted strip
SENSEAMP_INNER = 0.38     # gate to gate across a contacted strip
SENSEAMP_NARROW = 0.07    # extra gap between a gate and a contact pad wider than the gate
SENSEAMP_HEAD = 0.26      # row edge to gate contact centre
SENSEAMP_TRACK = 0.105    # half height of a Metal1 track with contacts or vias
SENSEAMP_SHIELD_GAP = 0.30    # VDD shield to the input pair's outer track, sets the SL/SLB balance
SENSEAMP_ROW_GAP = 2 * SENSEAMP_HEAD + 2 * SENSEAMP_TRACK + 0.21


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


def senseamp_head(d, x, y, length, edge):
    """Gate contact at (x, y) on a vertical gate whose Activ edge is at y = edge."""
    half = max(length, 0.3) / 2
    d.box("GatPoly", x - length / 2, min(edge, y), x + length / 2, max(edge, y))
    d.box("GatPoly", x - half, y - 0.15, x + half, y + 0.15)
    d.contact(x, y)


def senseamp_track(d, x1, x2, y, half=SENSEAMP_TRACK):
    d.box("Metal1", min(x1, x2) - 0.13, y - half, max(x1, x2) + 0.13, y + half)


def senseamp_via(d, x, y, wide=False):
    d.via1(x, y)
    half = 0.18 if wide else 0.145
    d.box("Metal1", x - half, y - SENSEAMP_TRACK - (0.025 if wide else 0), x + half, y + SENSEAMP_TRACK + (0.025 if wide else 0))
    d.box("Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def senseamp_row(d, centre, bottom, w, lengths):
    """Row of equal-width gates in series, centred on x = centre; returns strip and gate x."""
    width = 2 * SENSEAMP_END + sum(lengths) + SENSEAMP_INNER * (len(lengths) - 1)
    left = centre - width / 2
    x = left + SENSEAMP_END
    strips = [left + 0.15]
    gates = []
    for k, length in enumerate(lengths):
        gates.append(x + length / 2)
        x += length
        if k < len(lengths) - 1:
            strips.append(x + SENSEAMP_INNER / 2)
            x += SENSEAMP_INNER
    strips.append(x + SENSEAMP_END - 0.15)
    d.box("Activ", left, bottom, left + width, bottom + w)
    for g, length in zip(gates, lengths):
        d.box("GatPoly", g - length / 2, bottom - 0.18, g + length / 2, bottom + w + 0.18)
    return strips, gates, (left, left + width)


def senseamp_pair(d, bottom, w, length, outer):
    """Cross-quad of one device pair: upper row A B, lower row B A, centred on the column.

    Each row is drain, gate, middle, gate, drain. The net named outer takes the tracks
    above the upper row and below the lower row, the other net the two between them.
    Returns the y of the two middle vias and the top of the upper row."""
    lines = {"SL": LEFT, "SLB": RIGHT}
    other = "SLB" if outer == "SL" else "SL"
    middles = []
    upper = bottom + w + SENSEAMP_ROW_GAP
    for row, base in (("upper", upper), ("lower", bottom)):
        (left, middle, right), (lgate, rgate), _ = senseamp_row(d, SENSEAMP_MIDDLE, base, w, [length, length])
        if row == "upper":
            owner = {"SL": (left, rgate), "SLB": (right, lgate)}
            sides = {outer: 1, other: -1}
        else:
            owner = {"SL": (right, lgate), "SLB": (left, rgate)}
            sides = {outer: -1, other: 1}
        for net, (drain, gate) in owner.items():
            side = sides[net]
            edge = base + w if side > 0 else base
            y = edge + side * SENSEAMP_HEAD
            senseamp_strip(d, drain, base, w, low=y if side < 0 else None, high=y if side > 0 else None)
            senseamp_head(d, gate, y, length, edge)
            senseamp_track(d, min(drain, gate, lines[net]), max(drain, gate, lines[net]), y)
            senseamp_via(d, lines[net], y)
        senseamp_strip(d, middle, base, w)
        senseamp_via(d, middle, base + w / 2)
        middles.append(base + w / 2)
    return middles, upper + w


def senseamp_column_device(d, x, top, w, length, pad=0.3):
    """nMOS or pMOS with a horizontal gate: source contact at the top, drain at the bottom.

    The Activ narrows to w under the gate. Returns (source y, gate y, drain y, bottom)."""
    source = top - pad / 2
    gate_top = top - pad - SENSEAMP_NARROW
    gate = gate_top - length / 2
    drain_top = gate_top - length - SENSEAMP_NARROW
    drain = drain_top - pad / 2
    bottom = drain_top - pad
    d.box("Activ", x - pad / 2, top - pad, x + pad / 2, top)
    d.box("Activ", x - w / 2, drain_top, x + w / 2, top - pad)
    d.box("Activ", x - pad / 2, bottom, x + pad / 2, drain_top)
    d.contact(x, source)
    d.contact(x, drain)
    return source, gate, drain, bottom


def senseamp_stack(d, x, y, up=True):
    """Via1 and Via2 on one Metal2 pad, for the Metal3 supply straps."""
    d.box("Metal2", x - 0.1, y - 0.36, x + 0.1, y + 0.36)
    d.via1(x, y - 0.2 if up else y + 0.2)
    d.box("Metal1", x - 0.105, y - 0.36, x + 0.105, y + 0.06)
    d.box("Via2", x - 0.095, y + 0.105, x + 0.095, y + 0.295)


def draw_senseamp(layout):
    d = Drawing(layout, "senseamp")
    x0 = SENSEAMP_MIDDLE
    rails = []

    # top supply rail and well ties
    y = 0.0
    nwell_top = y - 0.35
    vdd_top = y - 0.62
    vdd_rail = (vdd_top - 0.3, vdd_top)
    vdd_y = vdd_top - 0.15
    d.box("Metal1", 0, vdd_rail[0], WIDTH, vdd_rail[1])
    for x in (0.815, WIDTH - 0.815):
        d.box("Activ", x - 0.225, vdd_rail[0], x + 0.225, vdd_rail[1])
        d.contact(x, vdd_y)
    d.label("Metal1.text", "VDD", 0.3, vdd_y)

    # loads, SLB outside
    load_top = vdd_rail[0] - 0.18 - SENSEAMP_HEAD - SENSEAMP_TRACK - 0.01
    load_bottom = load_top - 2 * SENSEAMP_LOAD_W - SENSEAMP_ROW_GAP
    middles, _ = senseamp_pair(d, load_bottom, SENSEAMP_LOAD_W, SENSEAMP_LOAD_L, "SLB")
    d.box("Metal2", x0 - 0.1, middles[1] - 0.145, x0 + 0.1, vdd_y + 0.145)
    senseamp_via(d, x0, vdd_y)
    load_half = (2 * SENSEAMP_END + 2 * SENSEAMP_LOAD_L + SENSEAMP_INNER) / 2
    d.box("pSD", x0 - load_half - 0.18, load_bottom - 0.30, x0 + load_half + 0.18, load_top + 0.30)

    # input pair, SL outside
    input_top = load_bottom - 1.0
    input_bottom = input_top - 2 * SENSEAMP_INPUT_W - SENSEAMP_ROW_GAP
    tails, _ = senseamp_pair(d, input_bottom, SENSEAMP_INPUT_W, SENSEAMP_INPUT_L, "SL")
    nwell_bottom = load_bottom - 0.48
    d.box("NWell", 0.35, nwell_bottom, WIDTH - 0.35, nwell_top)

    # enable line and tail device
    # The pair's outer SL track would otherwise face SAE alone, and SAE would kick
    # SL and not SLB when it rises (0.25 fF against 0.03 fF), so a VDD line shields it.
    shield_y = input_bottom - SENSEAMP_HEAD - 2 * SENSEAMP_TRACK - SENSEAMP_SHIELD_GAP
    d.box("Metal1", 0.09, shield_y - SENSEAMP_TRACK, WIDTH - 0.09, shield_y + SENSEAMP_TRACK)
    sae_y = shield_y - SENSEAMP_TRACK - 0.18 - 0.13
    d.box("Metal1", 0, sae_y - 0.13, WIDTH, sae_y + 0.13)
    d.label("Metal1.text", "SAE", 0.3, sae_y)
    tail_top = sae_y - SENSEAMP_HEAD
    tail_bottom = tail_top - SENSEAMP_TAIL_W
    strips, gates, _ = senseamp_row(d, x0, tail_bottom, SENSEAMP_TAIL_W, [SENSEAMP_TAIL_L, SENSEAMP_TAIL_L])
    for g in gates:
        senseamp_head(d, g, sae_y, SENSEAMP_TAIL_L, tail_top)
    senseamp_strip(d, strips[1], tail_bottom, SENSEAMP_TAIL_W)
    senseamp_via(d, strips[1], tail_bottom + SENSEAMP_TAIL_W / 2, wide=True)
    d.box("Metal2", x0 - 0.1, tail_bottom + SENSEAMP_TAIL_W / 2 - 0.145, x0 + 0.1, tails[0] + 0.145)

    # ground rail and substrate tie
    vss_rail = (tail_bottom - 0.51, tail_bottom - 0.08)
    vss_y = (vss_rail[0] + vss_rail[1]) / 2
    d.box("Metal1", 0, vss_rail[0], WIDTH, vss_rail[1])
    for s in (strips[0], strips[2]):
        senseamp_strip(d, s, tail_bottom, SENSEAMP_TAIL_W, low=vss_y)
    tie = (2.39, tail_bottom, 2.69, tail_bottom + 0.45)
    d.box("Activ", *tie)
    d.box("pSD", tie[0] - 0.03, tie[1] - 0.125, tie[2] + 0.03, tie[3] + 0.125)
    d.contact(2.54, tail_bottom + 0.225)
    d.box("Metal1", 2.46, vss_y, 2.62, tail_bottom + 0.355)
    d.label("Metal1.text", "VSS", 0.3, vss_y)

    # enable on poly under the rail
    jog = (vss_y - 0.065, vss_y + 0.065)
    d.box("GatPoly", gates[0] - SENSEAMP_TAIL_L / 2, jog[0], gates[0] + SENSEAMP_TAIL_L / 2, tail_bottom)
    d.box("GatPoly", 0.10, jog[0], gates[0] + SENSEAMP_TAIL_L / 2, jog[1])
    channel = (0.10, 0.23)

    # latch nMOS
    n_top = vss_rail[0] - 0.21
    _, ni_gate, ni_drain, ni_bottom = senseamp_column_device(d, 0.50, n_top, SENSEAMP_NI_W, SENSEAMP_SMALL_L)
    d.box("Metal1", 0.42, n_top - 0.28, 0.58, vss_y)
    d.box("GatPoly", channel[0], ni_gate - SENSEAMP_SMALL_L / 2, 0.50 + SENSEAMP_NI_W / 2 + 0.18, ni_gate + SENSEAMP_SMALL_L / 2)
    zero_x, nz_x, vss_x, nq_x, q_x = 1.15, 1.56, 1.845, 2.13, 2.54
    d.box("Activ", zero_x - 0.15, n_top - 0.3, zero_x + 0.15, n_top)
    d.box("Activ", zero_x + 0.15, n_top - SENSEAMP_NZ_W, vss_x - 0.15, n_top)
    d.box("Activ", vss_x - 0.15, n_top - 0.3, vss_x + 0.15, n_top)
    d.box("Activ", vss_x + 0.15, n_top - SENSEAMP_NQ_W, q_x - 0.15, n_top)
    d.box("Activ", q_x - 0.15, n_top - 0.3, q_x + 0.15, n_top)
    for x in (zero_x, vss_x, q_x):
        d.contact(x, n_top - 0.15)
    d.box("Metal1", vss_x - 0.08, n_top - 0.28, vss_x + 0.08, vss_y)
    cross_q = n_top - 0.3 - SENSEAMP_HEAD - 0.02
    cross_zero = cross_q - 0.40
    joins = cross_zero - 0.40
    d.box("GatPoly", nz_x - SENSEAMP_SMALL_L / 2, cross_q, nz_x + SENSEAMP_SMALL_L / 2, n_top + 0.18)
    senseamp_head(d, nz_x, cross_q, SENSEAMP_SMALL_L, n_top - SENSEAMP_NZ_W)
    d.box("GatPoly", nq_x - SENSEAMP_SMALL_L / 2, cross_zero, nq_x + SENSEAMP_SMALL_L / 2, n_top + 0.18)
    senseamp_head(d, nq_x, cross_zero, SENSEAMP_SMALL_L, n_top - SENSEAMP_NQ_W)
    senseamp_track(d, nz_x, q_x, cross_q)
    senseamp_track(d, zero_x, nq_x, cross_zero)
    d.box("Metal1", zero_x - 0.08, joins, zero_x + 0.08, n_top - 0.02)
    d.box("Metal1", q_x - 0.08, joins, q_x + 0.08, n_top - 0.02)

    # saeb down the left edge
    d.box("Metal1", 0.275, ni_drain - 0.08, 0.63, ni_drain + 0.08)
    saeb_x = 0.355

    # set and reset, fed from SL and SLB
    set_top = joins - SENSEAMP_TRACK - 0.18 - SENSEAMP_HEAD - 0.16
    set_bottom = set_top - SENSEAMP_SET_W
    set_zero, rst_x, src_x, set_x, set_q = 0.855, 1.265, 1.52, 1.775, 2.185
    d.box("Activ", set_zero - 0.15, set_bottom, set_q + 0.15, set_top)
    d.box("Metal1", set_zero - 0.08, joins - SENSEAMP_TRACK, zero_x + 0.08, joins + SENSEAMP_TRACK)
    d.box("Metal1", set_q - 0.08, joins - SENSEAMP_TRACK, q_x + 0.08, joins + SENSEAMP_TRACK)
    head_y = set_top + SENSEAMP_HEAD
    lines = {"SL": (LEFT, rst_x), "SLB": (RIGHT, set_x)}
    for net, (line, gate) in lines.items():
        d.box("GatPoly", gate - SENSEAMP_SMALL_L / 2, set_bottom - 0.18, gate + SENSEAMP_SMALL_L / 2, set_top)
        senseamp_head(d, gate, head_y, SENSEAMP_SMALL_L, set_top)
        d.box("Metal1", gate - 0.145, head_y - 0.16, gate + 0.145, head_y + 0.16)
        d.via1(gate, head_y)
        d.box("Metal2", min(line, gate) - 0.1, head_y - 0.145, max(line, gate) + 0.145, head_y + 0.145)
        d.box("Metal2", line - 0.1, head_y - 0.145, line + 0.1, 0.0)
        d.label("Metal2.text", net, line, -0.3)
    gap_y = set_bottom - SENSEAMP_HEAD
    for x in (set_zero, src_x, set_q):
        senseamp_strip(d, x, set_bottom, SENSEAMP_SET_W, low=gap_y if x != src_x else None,
                       high=joins if x != src_x else None)

    # clock device
    clock_top = set_bottom - 0.60
    clock_bottom = clock_top - SENSEAMP_CLOCK_W
    cstrips, cgates, _ = senseamp_row(d, x0, clock_bottom, SENSEAMP_CLOCK_W, [SENSEAMP_SMALL_L, SENSEAMP_SMALL_L])
    d.box("Metal1", src_x - 0.08, clock_top - 0.4, src_x + 0.08, set_bottom + 0.4)
    senseamp_strip(d, cstrips[1], clock_bottom, SENSEAMP_CLOCK_W)
    bar_y = clock_bottom - 0.295
    d.box("GatPoly", 0.45, bar_y - 0.065, cgates[1] + SENSEAMP_SMALL_L / 2, bar_y + 0.065)
    for g in cgates:
        d.box("GatPoly", g - SENSEAMP_SMALL_L / 2, bar_y, g + SENSEAMP_SMALL_L / 2, clock_bottom)
    bar_contact = bar_y - 0.085
    for x in (0.60, src_x):
        d.box("GatPoly", x - 0.15, bar_contact - 0.15, x + 0.15, bar_y + 0.065)
        d.contact(x, bar_contact)
    d.box("Metal1", saeb_x - 0.08, bar_contact - 0.08, saeb_x + 0.08, ni_drain + 0.08)
    d.box("Metal1", saeb_x - 0.08, bar_contact - 0.08, 0.73, bar_contact + 0.08)
    senseamp_via(d, src_x, bar_contact, wide=True)

    # zero and Q down to the keepers
    for x in (LEFT, RIGHT):
        senseamp_via(d, x, gap_y)

    # second supply rail
    vdd2_top = bar_contact - 0.13 - 0.18
    vdd2 = (vdd2_top - 0.3, vdd2_top)
    vdd2_y = vdd2_top - 0.15
    d.box("Metal1", 0, vdd2[0], WIDTH, vdd2[1])
    for x in (cstrips[0], cstrips[2]):
        senseamp_strip(d, x, clock_bottom, SENSEAMP_CLOCK_W, low=vdd2_y)
    d.box("Activ", 0.59, vdd2[0], 1.04, vdd2[1])
    d.contact(0.815, vdd2_y)

    # keepers XPz and XPq
    keep_top = vdd2[0] - 0.45
    kz, pz, kvdd, pq, kq = 0.88, 1.20, 1.52, 1.81, 2.10
    d.box("Activ", kz - 0.15, keep_top - 0.3, kz + 0.15, keep_top)
    d.box("Activ", kz + 0.15, keep_top - SENSEAMP_PZ_W, kvdd - 0.15, keep_top)
    d.box("Activ", kvdd - 0.15, keep_top - SENSEAMP_PQ_W, kq + 0.15, keep_top)
    for x in (kz, kvdd, kq):
        d.contact(x, keep_top - 0.15)
    lane_y = keep_top + 0.15
    d.box("Metal1", kz - 0.08, keep_top - 0.28, kz + 0.08, lane_y)
    d.box("Metal1", kq - 0.08, keep_top - 0.28, kq + 0.08, lane_y)
    d.box("Metal1", kvdd - 0.08, keep_top - 0.28, kvdd + 0.08, vdd2_y)
    senseamp_via(d, LEFT, lane_y)
    senseamp_via(d, RIGHT, lane_y)
    d.box("Metal1", LEFT, lane_y - SENSEAMP_TRACK, kz + 0.08, lane_y + SENSEAMP_TRACK)
    d.box("Metal1", kq - 0.08, lane_y - SENSEAMP_TRACK, RIGHT, lane_y + SENSEAMP_TRACK)
    keep_zero = keep_top - 0.3 - SENSEAMP_HEAD - 0.02
    keep_q = keep_zero - 0.40
    d.box("GatPoly", pz - SENSEAMP_KEEPER_L / 2, keep_q, pz + SENSEAMP_KEEPER_L / 2, keep_top + 0.18)
    senseamp_head(d, pz, keep_q, SENSEAMP_KEEPER_L, keep_top - SENSEAMP_PZ_W)
    d.box("GatPoly", pq - SENSEAMP_KEEPER_L / 2, keep_zero, pq + SENSEAMP_KEEPER_L / 2, keep_top + 0.18)
    senseamp_head(d, pq, keep_zero, SENSEAMP_KEEPER_L, keep_top - SENSEAMP_PQ_W)
    senseamp_track(d, LEFT, pq, keep_zero)
    senseamp_via(d, LEFT, keep_zero)
    senseamp_track(d, pz, RIGHT, keep_q)
    senseamp_via(d, RIGHT, keep_q)
    for x in (LEFT, RIGHT):
        d.box("Metal2", x - 0.1, keep_q - 0.145 if x == RIGHT else keep_zero - 0.145, x + 0.1, gap_y + 0.145)

    # enable inverter pMOS
    pi_top = keep_q - 0.53
    pi_bottom = pi_top - SENSEAMP_PI_W
    pstrips, pgates, _ = senseamp_row(d, 1.265, pi_bottom, SENSEAMP_PI_W, [SENSEAMP_SMALL_L])
    pi_vdd, pi_saeb = pstrips
    senseamp_strip(d, pi_saeb, pi_bottom, SENSEAMP_PI_W)
    senseamp_via(d, pi_saeb, pi_bottom + SENSEAMP_PI_W / 2, wide=True)
    d.box("Metal2", src_x - 0.1, pi_bottom + SENSEAMP_PI_W / 2 - 0.145, src_x + 0.1, bar_contact + 0.145)
    senseamp_strip(d, pi_vdd, pi_bottom, SENSEAMP_PI_W)
    pi_vdd_y = pi_bottom + SENSEAMP_PI_W / 2
    d.box("Metal1", saeb_x - 0.08, pi_vdd_y - 0.08, pi_vdd + 0.08, pi_vdd_y + 0.08)
    d.box("Metal1", saeb_x - 0.08, pi_vdd_y - 0.08, saeb_x + 0.08, vdd2_y)
    jog2 = (pi_top + 0.07, pi_top + 0.20)
    d.box("GatPoly", channel[0], jog2[0], pgates[0] + SENSEAMP_SMALL_L / 2, jog2[1])
    d.box("GatPoly", pgates[0] - SENSEAMP_SMALL_L / 2, pi_top, pgates[0] + SENSEAMP_SMALL_L / 2, jog2[1])
    d.box("GatPoly", channel[0], jog2[0], channel[1], vss_y)

    # Q pin
    q_jog = pi_bottom - 0.30
    bottom = min(pi_bottom - 0.31 - 0.35, q_jog - 0.6)
    d.box("Metal2", RIGHT - 0.1, q_jog - 0.1, RIGHT + 0.1, keep_q)
    d.box("Metal2", x0 - 0.1, q_jog - 0.1, RIGHT + 0.1, q_jog + 0.1)
    d.box("Metal2", x0 - 0.1, bottom, x0 + 0.1, q_jog + 0.1)
    d.label("Metal2.text", "Q", x0, bottom + 0.2)

    # latch wells and implants
    nwell2_top = set_top + 0.40
    d.box("NWell", 0.35, pi_bottom - 0.31, WIDTH - 0.35, nwell2_top)
    d.box("pSD", set_zero - 0.33, clock_bottom - 0.30, set_q + 0.33, set_top + 0.30)
    d.box("pSD", kz - 0.33, keep_top - 0.60, kq + 0.33, keep_top + 0.30)
    d.box("pSD", pi_vdd - 0.33, pi_bottom - 0.30, pi_saeb + 0.33, pi_top + 0.30)

    # supply straps on Metal3
    for x in (0.22, WIDTH - 0.22):
        senseamp_stack(d, x, vdd_y)
        senseamp_stack(d, x, vdd2_y)
        inner = x + 0.05 if x < x0 else x - 0.05
        d.via1(inner, shield_y)
        d.box("Metal2", min(x, inner) - 0.1, shield_y - 0.145, max(x, inner) + 0.1, shield_y + 0.575)
        d.box("Via2", x - 0.095, shield_y + 0.285, x + 0.095, shield_y + 0.475)
        d.box("Metal3", x - 0.1, vdd2_y - 0.1, x + 0.1, vdd_y + 0.35)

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
    d.box("Via2", middle - 0.095, dl_tap - 0.095, middle + 0.095, dl_tap + 0.095)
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
    """The array's first columns over their column cells, for pictures only.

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
                        help="also write column_stack.gds, one column's cells stacked, for its picture")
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
        layout = build_stack()
        layout.write(path)
        box = layout.cell("column_stack").dbbox()
        print(f"column_stack: {box.width():.2f} x {box.height():.2f} um, written to {os.path.relpath(path, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
