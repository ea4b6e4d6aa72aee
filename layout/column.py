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


def draw_senseamp(layout):
    d = Drawing(layout, "senseamp")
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
