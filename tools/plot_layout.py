#!/usr/bin/env python3
"""PNG of a drawn cell from its GDS, with the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="core")
    parser.add_argument("--size", type=int, default=900, help="width and height in pixels")
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        print(f"plot_layout: {args.gds} is missing", file=sys.stderr)
        return 1
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(properties):
        print(f"plot_layout: {properties} is missing", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds)
    layout = view.cellview(0).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        print(f"plot_layout: {args.gds} has no cell {args.cell}", file=sys.stderr)
        return 1
    view.select_cell(cell.cell_index(), 0)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.size, args.size)
    return 0


if __name__ == "__main__":
    sys.exit(main())
