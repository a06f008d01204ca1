# Layout reading for the rule checks
import os
import sys

import klayout.db as db


def fail(check, message):
    print(f"{check}: {message}")
    sys.exit(2)


def load(check, path, cell_name):
    if not os.path.isfile(path):
        fail(check, f"no such file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(check, f"cannot read {path}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        fail(check, f"no cell {cell_name} in {path}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))
