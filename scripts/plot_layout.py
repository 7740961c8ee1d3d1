#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_layout.py    PNG of a drawn cell in the kit's layer colours
# -----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell to a PNG.")
    parser.add_argument("gds", help="GDS file built by make")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--cell", default="quad_divider", help="top cell")
    parser.add_argument("--width", type=int, default=600, help="picture width in pixels")
    args = parser.parse_args()

    gds = Path(args.gds)
    if not gds.is_file():
        sys.exit(f"plot_layout: no GDS at {gds}; run make first")
    colours = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not colours.is_file():
        sys.exit(f"plot_layout: no layer properties at {colours}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(args.cell):
        sys.exit(f"plot_layout: {gds} holds no cell {args.cell}")
    view.cellview(index).cell = layout.cell(args.cell)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()

    box = layout.cell(args.cell).dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
