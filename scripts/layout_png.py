#!/usr/bin/env python3
# usage: layout_png.py GDS PNG ?SIZE?

import os
import sys

import klayout.db as db
import klayout.lay as lay


def render(gds, png, size=800):
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no layout {gds}")
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"layout_png: no layer properties {properties}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # the longer side gets size pixels
    box = view.active_cellview().cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        sys.exit(f"layout_png: the top cell of {gds} is empty")
    scale = size / max(box.width(), box.height())
    width, height = max(1, round(box.width() * scale)), max(1, round(box.height() * scale))
    view.save_image_with_options(png, width, height, 0, 2, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: layout_png.py GDS PNG ?SIZE?")
    render(sys.argv[1], sys.argv[2], *map(int, sys.argv[3:]))
