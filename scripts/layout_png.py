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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/layout_png.py")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"layout_png: {args.gds} does not exist", file=sys.stderr)
        return 1

    # Load the layout and pick the top cell
    view = lay.LayoutView()
    index = view.load_layout(args.gds)
    layout = view.cellview(index).layout()
    cell = layout.cell(args.cell) if args.cell else layout.top_cell()
    if cell is None:
        print(f"layout_png: no cell {args.cell} in {args.gds}", file=sys.stderr)
        return 1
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

    # Write the picture at the cell's aspect ratio
    box = cell.dbbox()
    height = max(1, int(args.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(1.0, 1.0))
    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    view.save_image(args.png, args.width, height)
    print(f"layout_png: {cell.name}, {box.width():.1f} x {box.height():.1f} um, written to {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
