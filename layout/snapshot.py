"""Writes a PNG of a GDS with the kit's layer colours: snapshot.py CELL.gds OUT.png [WIDTH]"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900


def main(gds, png, width=WIDTH):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                              "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
    view.save_image(png, width, min(height, 1400))


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: snapshot.py CELL.gds OUT.png [WIDTH]")
    main(sys.argv[1], sys.argv[2], *(int(word) for word in sys.argv[3:]))
