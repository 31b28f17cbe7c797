"""Draw one or more GDS files side by side as a PNG in the kit's layer colours.

    plot.py LAYOUT.gds [LAYOUT.gds ...] OUT.png [--size PIXELS]
"""

import argparse
import os
import tempfile

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SPACING_UM = 20.0


def side_by_side(paths):
    """One layout holding each file's top cell, left to right and aligned at the bottom."""
    joined = db.Layout()
    joined.dbu = 0.001
    top = joined.create_cell("core")
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        cell = source.top_cell()
        copy = joined.create_cell(cell.name)
        copy.copy_tree(cell)
        box = copy.dbbox()
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + SPACING_UM
    return joined


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=640)
    args = parser.parse_args()

    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "core.gds")
        joined = side_by_side(args.gds)
        joined.write(path)
        box = joined.top_cell().dbbox()
        view = lay.LayoutView()
        view.load_layout(path, 0)
        view.load_layer_props(PROPERTIES)
        view.max_hier()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.zoom_fit()
        height = max(1, round(args.size * box.height() / box.width()))
        view.save_image(args.png, args.size, height)


if __name__ == "__main__":
    main()
