#!/usr/bin/env python3
"""Picture of the drawn core: the cells' GDS side by side, in the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP_UM = 10.0
WIDTH, HEIGHT = 1400, 560


def combine(paths):
    """One layout with every cell's top placed left to right."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0.0
    for path in paths:
        if not os.path.isfile(path):
            raise FileNotFoundError(path)
        part = db.Layout()
        part.read(path)
        tops = part.top_cells()
        if len(tops) != 1:
            raise ValueError("%s has %d top cells" % (path, len(tops)))
        cell = layout.create_cell(tops[0].name)
        cell.copy_tree(tops[0])
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.top)))
        x += box.width() + GAP_UM
    return layout


def main(arguments):
    if len(arguments) < 2:
        raise SystemExit("usage: layout_png.py CELL.gds ... OUT.png")
    *paths, output = arguments
    layout = combine(paths)
    view = lay.LayoutView()
    index = view.show_layout(layout, False)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.cellview(index).cell = layout.cell("core")
    view.zoom_fit()
    view.save_image(output, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(sys.argv[1:])
