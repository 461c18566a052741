"""Draws a layout to a small PNG with the kit's layer colours (KLayout's Python module)."""

import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit("usage: plot_layout.py LAYOUT.gds PICTURE.png [WIDTHxHEIGHT]")
    layout, picture = argv[1], argv[2]
    width, height = (int(side) for side in argv[3].split("x")) if len(argv) == 4 else (900, 700)
    if not os.path.exists(layout):
        raise SystemExit(f"no layout at {layout}: run make layout")
    colours = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(layout, True)
    view.load_layer_props(colours)
    view.max_hier()
    # a margin round the cell, so that labels on its edges stay in the picture
    box = view.active_cellview().cell.dbbox()
    margin = 0.06 * max(box.width(), box.height())
    view.zoom_box(box.enlarged(margin, margin))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.save_image(picture, width, height)


if __name__ == "__main__":
    main(sys.argv)
