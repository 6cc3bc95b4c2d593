#!/usr/bin/env python3
# Kreslo layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900


def render(gds, png, layers):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    height = max(120, min(1200, round(WIDTH * box.height() / box.width())))
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
    print(f"render: wrote {png} ({WIDTH} x {height})")


def main(argv):
    if len(argv) < 3 or len(argv) % 2 == 0:
        print("usage: render.py LAYERS.lyp LAYOUT.gds PICTURE.png [LAYOUT.gds PICTURE.png ...]", file=sys.stderr)
        return 2
    layers = argv[0]
    for gds, png in zip(argv[1::2], argv[2::2]):
        if not os.path.isfile(gds):
            print(f"render: no layout {gds}", file=sys.stderr)
            return 2
        render(gds, png, layers)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
