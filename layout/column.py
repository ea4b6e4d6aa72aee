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


def draw_precharge(layout):
    d = Drawing(layout, "precharge")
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


def draw_wdriver(layout):
    d = Drawing(layout, "wdriver")
    return d.cell


DRAWERS = {"precharge": draw_precharge, "senseamp": draw_senseamp, "wdriver": draw_wdriver}


def build(name):
    """A layout holding one cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    DRAWERS[name](layout)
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
