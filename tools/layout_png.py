#!/usr/bin/env python3
"""Draws layout pictures from a GDS file."""

import argparse
import os
import sys
import tempfile

import klayout.db as kdb
import klayout.lay as klay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                                "libs.tech", "klayout", "tech", "sg13g2.lyp")
DEFAULT_LAYERS = ("NWell", "pSD", "Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2",
                  "Via2", "Metal3")
BACKGROUNDS = {"white": "#ffffff", "dark": "#000000"}
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"
LONG_SIDE = 600
MAX_SIDE = 4000


class DrawError(Exception):
    pass


def layer_nodes(view):
    iterator = view.begin_layers()
    while not iterator.at_end():
        yield iterator.current()
        iterator.next()


def show_layers(view, names):
    """Shows the named layers of the properties file and hides the rest."""
    wanted = {name if "." in name else name + ".drawing" for name in names}
    found = set()
    sources = []
    for node in layer_nodes(view):
        visible = node.name in wanted
        node.visible = visible
        if visible:
            found.add(node.name)
            sources.append((node.source_layer, node.source_datatype))
    missing = sorted(wanted - found)
    if missing:
        raise DrawError(f"layer {missing[0]} not in {LAYER_PROPERTIES}")
    return sources


def has_shapes(layout, cell, sources, box, depth):
    """Whether a shape of the given layers touches the box, down to the given depth."""
    indices = []
    for layer, datatype in sources:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            indices.append(index)
    if not indices:
        return False
    iterator = kdb.RecursiveShapeIterator(layout, cell, indices, box.to_itype(layout.dbu),
                                          False)
    if depth is not None:
        iterator.max_depth = depth
    return not iterator.at_end()


def draw(gds, cell_name, output, window=None, width=None, layers=DEFAULT_LAYERS, depth=None,
         background="dark"):
    if not os.path.isfile(gds):
        raise DrawError(f"no GDS file {gds}")
    if not os.path.isfile(LAYER_PROPERTIES):
        raise DrawError(f"no layer properties file {LAYER_PROPERTIES}")
    if depth is not None and depth < 0:
        raise DrawError(f"depth {depth} is negative")

    view = klay.LayoutView()
    view.set_config("background-color", BACKGROUNDS[background])
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("drawing-workers", "1")
    view.set_config("bitmap-oversampling", "1")
    try:
        index = view.load_layout(gds, False)
    except RuntimeError as error:
        raise DrawError(f"cannot read {gds}: {str(error).splitlines()[0]}") from None
    layout = view.cellview(index).layout()
    cell = layout.cell(cell_name)
    if cell is None:
        raise DrawError(f"no cell {cell_name} in {gds}")
    view.cellview(index).cell = cell

    # properties file replaces the layer list
    view.load_layer_props(LAYER_PROPERTIES)
    sources = show_layers(view, layers)

    if window:
        left, bottom, right, top = window
        if right <= left or top <= bottom:
            raise DrawError(f"empty window {left} {bottom} {right} {top}")
        box = kdb.DBox(left, bottom, right, top)
    else:
        box = cell.dbbox()
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise DrawError(f"cell {cell_name} is empty")
    if not has_shapes(layout, cell, sources, box, depth):
        raise DrawError(f"no shapes of the chosen layers in window {box} of {cell_name}")

    view.min_hier_levels = 0
    if depth is None:
        view.max_hier()
    else:
        view.max_hier_levels = depth + 1
    if width is None:
        scale = LONG_SIDE / max(box.width(), box.height())
        width = round(box.width() * scale)
        height = round(box.height() * scale)
    else:
        height = round(width * box.height() / box.width())
    if min(width, height) < 8 or max(width, height) > MAX_SIDE:
        raise DrawError(f"window {box} at {width} pixels wide gives an image {height} high")

    pixels = view.get_pixels_with_options(width, height, 0, 1, 0, box)
    background_pixel = 0xff000000 | int(BACKGROUNDS[background][1:], 16)
    if all(pixels.pixel(x, y) == background_pixel
           for y in range(height) for x in range(width)):
        raise DrawError(f"nothing drawn in window {box} of {cell_name}")
    data = pixels.to_png_data()
    if not data.startswith(PNG_MAGIC):
        raise DrawError("klayout gave no PNG data")

    # write beside the target, then rename, so that no partial image is left
    folder = os.path.dirname(os.path.abspath(output))
    scratch = None
    try:
        handle, scratch = tempfile.mkstemp(suffix=".png", dir=folder)
        with os.fdopen(handle, "wb") as image:
            image.write(data)
        os.chmod(scratch, 0o644)
        os.replace(scratch, output)
    except OSError as error:
        raise DrawError(f"cannot write {output}: {error.strerror}") from None
    finally:
        if scratch and os.path.exists(scratch):
            os.remove(scratch)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("output")
    parser.add_argument("--window", nargs=4, type=float, metavar=("X1", "Y1", "X2", "Y2"),
                        help="window in um (default: the cell's bounding box)")
    parser.add_argument("--width", type=int,
                        help=f"width in pixels (default: {LONG_SIDE} on the longer side)")
    parser.add_argument("--layers", nargs="+", default=list(DEFAULT_LAYERS),
                        help="layer names of the properties file (Metal1 or Metal1.pin)")
    parser.add_argument("--depth", type=int,
                        help="hierarchy levels below the cell to draw (default all)")
    parser.add_argument("--background", choices=sorted(BACKGROUNDS), default="dark")
    arguments = parser.parse_args(argv)
    try:
        width, height = draw(arguments.gds, arguments.cell, arguments.output, arguments.window,
                             arguments.width, arguments.layers, arguments.depth,
                             arguments.background)
    except DrawError as error:
        print(f"layout_png: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.output}: {arguments.cell}, {width} x {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
