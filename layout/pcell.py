"""Write one of the kit's KLayout PCells, flattened, as a cell of its own GDS file.

    pcell.py DEVICE OUT.gds CELL [KEY=VALUE ...]

The cell scripts read the file into Magic with 'gds readonly true', which keeps the layers
that Magic's own generators leave out.
"""

import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def value(text):
    try:
        return int(text)
    except ValueError:
        return text


def main(device, path, name, *settings):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    parameters = {key: value(text) for key, text in (one.split("=", 1) for one in settings)}
    made = layout.create_cell(device, "SG13_dev", parameters)
    if made is None:
        sys.exit(f"the kit has no PCell {device}")
    top.insert(pya.CellInstArray(made.cell_index(), pya.Trans()))
    top.flatten(True)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())
    # Pins and texts would name nets inside the cell, so only drawn shapes are kept.
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        if layout.get_info(index).datatype == 2:
            shapes.clear()
        for text in [shape for shape in shapes.each() if shape.is_text()]:
            shapes.erase(text)
    layout.write(path)


if __name__ == "__main__":
    main(*sys.argv[1:])
