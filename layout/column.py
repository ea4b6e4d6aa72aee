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


def draw_senseamp(layout):
    d = Drawing(layout, "senseamp")
    return d.cell


def wdriver_contact_column(d, x, bottom, top):
    """Contacts up an Activ column, centred between bottom and top."""
    count = int((top - bottom - 0.14 + 0.18) // 0.34)
    pitch = 0.34
    first = (bottom + top) / 2 - (count - 1) * pitch / 2
    for i in range(count):
        d.contact(x, first + i * pitch)


def wdriver_contact_row(d, y, left, right):
    """Contacts along an Activ row, spread evenly over it."""
    count = int((right - left - 0.14 + 0.18) // 0.34)
    span = right - left - 0.30
    for i in range(count):
        d.contact(left + 0.15 + i * span / (count - 1), y)


def draw_wdriver(layout):
    d = Drawing(layout, "wdriver")
    middle = DL_X

    # y of the rows, um, from the bottom: inverter, bitline pull-downs (pull),
    # enable device (enable), rails at the top. WEN stays 0.31 um below the top
    # edge because the array's bottom VSS rail hangs 0.13 um into this cell.
    pull = 2.41
    enable = pull + 1.00
    height = enable + 1.51
    nmos_y = pull - 0.64
    dl_tap = pull - 1.15
    pmos_y = pull - 1.60
    vdd = (pull - 2.17, pull - 1.91)
    vss = (enable + 0.56, enable + 0.82)
    wen = (enable + 1.00, enable + 1.20)
    dlb_y = pull - 0.23

    # bitlines and their jogs over the drains
    drain = {LEFT: 1.01, RIGHT: WIDTH - 1.01}
    for x in (LEFT, RIGHT):
        d.box("Metal2", x - 0.10, 0, x + 0.10, height)
        inner = drain[x] + (0.10 if x < middle else -0.10)
        d.box("Metal2", x - 0.10 if x < middle else x + 0.10, pull + 0.055, inner, pull + 0.755)

    # bitline pull-downs: foot | dlb | BL | dlb | foot | DL | BLB | DL | foot,
    # two 0.75 um fingers a side so that each bitline drain is shared
    d.box("Activ", 0.35, pull, WIDTH - 0.35, pull + 0.75)
    gates = (0.69, 1.20, WIDTH - 1.33, WIDTH - 0.82)
    for x in gates:
        d.box("GatPoly", x, pull - 0.20, x + 0.13, pull + 0.93)
    for x in (0.50, middle, WIDTH - 0.50):
        wdriver_contact_column(d, x, pull, pull + 0.75)
        d.box("Metal1", x - 0.08, pull + 0.075, x + 0.08, enable + 0.10)
    for x in drain.values():
        wdriver_contact_column(d, x, pull, pull + 0.75)
        d.box("Metal1", x - 0.105, pull + 0.055, x + 0.105, pull + 0.755)
        d.via1(x, pull + 0.20)
        d.via1(x, pull + 0.61)

    # gate straps under the pull-downs: dlb left, DL right
    d.box("GatPoly", gates[0], pull - 0.20, gates[1] + 0.13, pull - 0.07)
    d.box("GatPoly", gates[2], pull - 0.20, gates[3] + 0.13, pull - 0.07)
    d.box("GatPoly", 0.44, pull - 0.38, 0.74, pull - 0.07)
    d.contact(0.59, dlb_y)

    # enable device, one 1.5 um finger: VSS above, foot below
    d.box("Activ", middle - 0.75, enable, middle + 0.75, enable + 0.81)
    d.box("GatPoly", 0.45, enable + 0.34, WIDTH - 0.45, enable + 0.47)
    wdriver_contact_row(d, enable + 0.15, middle - 0.75, middle + 0.75)
    wdriver_contact_row(d, enable + 0.66, middle - 0.75, middle + 0.75)
    d.box("Metal1", 0.42, enable + 0.03, WIDTH - 0.42, enable + 0.27)

    # WEN risers, contacted on the WEN line
    for x in (0.515, WIDTH - 0.515):
        d.box("GatPoly", x - 0.065, enable + 0.34, x + 0.065, enable + 1.10)
        d.poly_contact(x, enable + 1.10, metal=False)

    # rails and WEN
    d.box("Metal1", 0, vss[0], WIDTH, vss[1])
    d.box("Metal1", 0, wen[0], WIDTH, wen[1])
    d.box("Metal1", 0, vdd[0], WIDTH, vdd[1])

    # inverter gate (DL), down from the right strap through both devices
    gate = gates[2]
    d.box("GatPoly", gate, pull - 1.15, gate + 0.13, pull - 0.07)
    d.box("GatPoly", gate - 0.18, dl_tap - 0.15, gate + 0.13, dl_tap + 0.15)
    d.box("GatPoly", gate - 0.07, pmos_y - 0.33, gate + 0.13, pull - 1.00)

    # inverter nMOS, 0.15 um channel between contact heads
    source = gate - 0.22
    output = gate + 0.35
    d.box("Activ", source - 0.15, nmos_y - 0.15, source + 0.15, nmos_y + 0.15)
    d.box("Activ", source + 0.15, nmos_y - 0.075, output - 0.15, nmos_y + 0.075)
    d.box("Activ", output - 0.15, nmos_y - 0.15, output + 0.15, nmos_y + 0.15)
    d.contact(source, nmos_y)
    d.contact(output, nmos_y)

    # inverter pMOS, source left
    p_source = gate - 0.07 - 0.19
    d.box("Activ", p_source - 0.15, pmos_y - 0.15, output + 0.15, pmos_y + 0.15)
    d.contact(p_source, pmos_y)
    d.contact(output, pmos_y)
    d.box("pSD", p_source - 0.33, pmos_y - 0.45, output + 0.33, pmos_y + 0.45)

    # dlb: inverter drains up to the left gate strap
    d.box("Metal1", output - 0.08, pmos_y - 0.13, output + 0.08, dlb_y + 0.08)
    d.box("Metal1", 0.46, dlb_y - 0.08, output + 0.08, dlb_y + 0.08)

    # VSS down the middle on Metal2 to the inverter source and the substrate tie
    d.via1(middle, (vss[0] + vss[1]) / 2)
    d.box("Metal2", middle - 0.10, nmos_y - 0.145, middle + 0.10, vss[1] + 0.02)
    d.via1(middle, nmos_y)
    d.box("Metal1", source - 0.105, nmos_y - 0.145, middle + 0.105, nmos_y + 0.145)
    tie = 0.935
    d.box("Activ", tie - 0.195, nmos_y - 0.16, tie + 0.195, nmos_y + 0.16)
    d.box("pSD", 0.48, nmos_y - 0.19, source - 0.33, nmos_y + 0.19)
    d.contact(tie, nmos_y)
    d.box("Metal1", tie - 0.13, nmos_y - 0.08, middle, nmos_y + 0.08)

    # DL: Metal3 from the bottom edge, stacked down to the inverter gate
    d.box("Metal3", middle - DL_HALF, 0, middle + DL_HALF, dl_tap + 0.145)
    d.box("Metal2", middle - 0.15, dl_tap - 0.36, middle + 0.15, dl_tap + 0.145)
    d.via1(middle, dl_tap)
    d.box("Via2", middle - 0.095, dl_tap - 0.095, middle + 0.095, dl_tap + 0.095)
    d.box("Metal1", middle - 0.105, dl_tap - 0.145, middle + 0.105, dl_tap + 0.145)
    d.contact(gate - 0.03, dl_tap)
    d.box("Metal1", gate - 0.11, dl_tap - 0.13, gate + 0.05, dl_tap + 0.13)

    # VDD: pMOS source and well tie down to the rail, well around both
    d.box("Metal1", p_source - 0.13, vdd[0], p_source + 0.13, pmos_y + 0.08)
    d.box("Activ", 0.60, pmos_y - 0.21, 0.90, pmos_y + 0.21)
    d.contact(0.75, pmos_y)
    d.box("Metal1", 0.67, vdd[0], 0.83, pmos_y + 0.13)
    d.box("NWell", 0.35, pull - 2.06, WIDTH - 0.35, pull - 1.12)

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
