#!/usr/bin/env python3
import os
import sys

import klayout.lay as lay

WIDTH = 900
MARGIN = 1.15


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"error: no layout at {gds}")
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * MARGIN * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    if not os.path.isfile(png):
        sys.exit(f"error: {png} was not written")


if __name__ == "__main__":
    main()
