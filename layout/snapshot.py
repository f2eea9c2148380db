"""Writes a PNG of a GDS with the kit's layer colours, its port labels and a scale bar: snapshot.py CELL.gds OUT.png [WIDTH]"""
import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900


def scale_length(width):
    """A round length near a fifth of the cell's width, in um."""
    target = width / 5
    power = 10 ** math.floor(math.log10(target))
    return max(step * power for step in (1, 2, 5) if step * power <= target)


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

    # port labels, one marker each at the label's origin
    layout = view.active_cellview().layout()
    top = view.active_cellview().cell
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                where = shape.dtext.trans.disp
                label = lay.Annotation()
                label.p1 = db.DPoint(where.x, where.y)
                label.p2 = db.DPoint(where.x, where.y)
                label.style = lay.Annotation.StyleCrossBoth
                label.fmt = shape.text_string
                view.insert_annotation(label)

    # scale bar below the cell, its length printed by the ruler
    box = view.active_cellview().cell.dbbox()
    length = scale_length(box.width())
    below = box.bottom - 0.06 * box.height()
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, below)
    ruler.p2 = db.DPoint(box.left + length, below)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{length:g} um"
    view.insert_annotation(ruler)

    shown = box.enlarged(db.DVector(0.04 * box.width(), 0.04 * box.height()))
    shown = shown + db.DBox(box.left, below - 0.08 * box.height(), box.left, below)
    height = max(200, int(width * shown.height() / max(shown.width(), 1e-3)))
    view.zoom_box(shown)
    view.save_image(png, width, min(height, 1400))


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: snapshot.py CELL.gds OUT.png [WIDTH]")
    main(sys.argv[1], sys.argv[2], *(int(word) for word in sys.argv[3:]))
