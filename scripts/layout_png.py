#!/usr/bin/env python3
"""Layout pictures"""

import sys

import klayout.db as db
import klayout.lay as lay

PIXELS = 900


def picture(gds, png, pixels=PIXELS):
    # load the top cell and fit it into the view
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()

    # keep the picture's aspect that of the cell
    box = view.active_cellview().cell.dbbox()
    width, height = (pixels, max(int(pixels * box.height() / box.width()), 1)) if box.width() >= box.height() \
        else (max(int(pixels * box.width() / box.height()), 1), pixels)
    view.save_image(png, width, height)
    print(f"wrote {png}")


def main():
    if len(sys.argv) < 3 or len(sys.argv) % 2 == 0:
        sys.exit("usage: layout_png.py GDS PNG [GDS PNG ...]")
    for gds, png in zip(sys.argv[1::2], sys.argv[2::2]):
        picture(gds, png)


if __name__ == "__main__":
    main()
