"""Layout picture for the documents."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Layers shown: (GDS layer, datatype), colour, stipple and name
LAYERS = [
    ((64, 20), 0x7fb8d8, 1, "nwell"),
    ((65, 20), 0x4fb340, 0, "diff"),
    ((66, 20), 0xd23b2f, 0, "poly"),
    ((67, 20), 0x8a5a2b, 3, "li1"),
    ((68, 20), 0x3a5fcd, 5, "met1"),
    ((69, 20), 0xc050c0, 9, "met2"),
    ((70, 20), 0x209a8a, 4, "met3"),
    ((89, 44), 0xe0a526, 1, "capm"),
    ((71, 20), 0x906020, 8, "met4"),
]


def side_by_side(paths, gap_um=10.0):
    """One layout holding the top cell of each file, left to right, bottoms aligned."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("renflux_cells")
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(str(path))
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + gap_um
    return layout, top


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/layout_png.py")
    parser.add_argument("png")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args(argv)
    missing = [path for path in args.gds if not Path(path).is_file()]
    if missing:
        print(f"layout_png: {', '.join(missing)} does not exist", file=sys.stderr)
        return 1

    # Place the cells in a row at one scale and load them
    layout, cell = side_by_side(args.gds)
    combined = Path("build") / "layout" / "cells_side_by_side.gds"
    combined.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(combined))
    view = lay.LayoutView()
    index = view.load_layout(str(combined))
    layout = view.cellview(index).layout()
    cell = layout.cell("renflux_cells")
    view.select_cell(cell.cell_index(), index)
    view.max_hier()

    # Show the drawing layers only
    view.clear_layers()
    for (layer, datatype), colour, stipple, name in LAYERS:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        properties.name = name
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # Write the picture at the row's aspect ratio
    box = cell.dbbox()
    height = max(1, int(args.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(1.0, 1.0))
    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    view.save_image(args.png, args.width, height)
    names = ", ".join(Path(path).stem for path in args.gds)
    print(f"layout_png: {names}, {box.width():.1f} x {box.height():.1f} um, written to {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
