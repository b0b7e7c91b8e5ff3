#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_tile.py    PNG of the drawn 4 x 4 tile
# ------------------------------------------------------------------------------
# $PYTHON_EXE layout/plot_tile.py [--gds build/gds/tile4x4.gds] [--out doc/tile4x4.png]
#
# Needs the klayout module, which the kit's Python ($PYTHON_EXE) has. Run one
# at a time: each run starts its own layout view.

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (66, 44),
         (67, 20), (68, 20), (69, 20)}

CAPTION = "tile4x4, drawn by python3 layout/tile4x4.py ($D um wide)"


def main():
    parser = argparse.ArgumentParser(description="plot the drawn tile")
    parser.add_argument("--gds", default="build/gds/tile4x4.gds")
    parser.add_argument("--out", default="doc/tile4x4.png")
    parser.add_argument("--width", type=int, default=560)
    parser.add_argument("--height", type=int, default=1500)
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        print(f"plot_tile: no layout at {args.gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    if not os.environ.get("PDK_ROOT"):
        print("plot_tile: PDK_ROOT is not set, so the kit's layer colours can't be found", file=sys.stderr)
        return 1
    properties = os.path.join(os.environ["PDK_ROOT"],
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    # only the wells, diffusion, poly and the wiring
    shown = view.begin_layers()
    while not shown.at_end():
        node = shown.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        shown.next()

    # caption above the tile
    box = view.cellview(0).cell.dbbox()
    caption = lay.Annotation()
    caption.p1 = db.DPoint(box.left, box.top + 1.5)
    caption.p2 = db.DPoint(box.right, box.top + 1.5)
    caption.style = lay.Annotation.StyleArrowBoth
    caption.fmt = CAPTION
    caption.outline = lay.Annotation.OutlineDiag
    caption.main_position = lay.Annotation.PositionCenter
    caption.main_xalign = lay.Annotation.AlignCenter
    view.insert_annotation(caption)

    view.zoom_box(db.DBox(box.left - 0.5, box.bottom - 0.5, box.right + 0.5, box.top + 3.0))
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    view.save_image(args.out, args.width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
