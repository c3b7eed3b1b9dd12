#!/usr/bin/env python3
"""Render a drawn cell's GDS to a small PNG for the datasheet."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS written by make layout")
    parser.add_argument("png", help="image to write")
    parser.add_argument("--width", type=int, default=640, help="image width in pixels")
    args = parser.parse_args()

    # Check the inputs before KLayout opens them
    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no layout file {args.gds}")
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(lyp):
        sys.exit(f"layout_png: no layer properties {lyp}")

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    layout = view.active_cellview().layout()
    top = layout.top_cell()
    box = top.dbbox()
    if box.empty():
        sys.exit(f"layout_png: {args.gds} holds no shapes")

    # Keep the cell's aspect ratio
    height = max(1, round(args.width * box.height() / box.width()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(args.png, args.width, height)
    print(f"layout_png: {top.name} {box.width():.1f} x {box.height():.1f} um -> {args.png}")


if __name__ == "__main__":
    main()
