# ------------------------------------------------------------------------------
# gds_input.py : reads a GDS top cell for the rule scripts
# ------------------------------------------------------------------------------
import os

import klayout.db as db


class InputError(Exception):
    pass


def load_top(path, top_name):
    if not os.path.isfile(path):
        raise InputError(f"GDS file not found: {path}")
    if os.path.getsize(path) == 0:
        raise InputError(f"GDS file is empty: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None

    if layout.cells() == 0:
        raise InputError(f"GDS file holds no cells: {path}")
    top = layout.cell(top_name)
    if top is None:
        names = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise InputError(f"top cell {top_name} not in {path} (top cells: {names})")
    if top.dbbox().empty():
        raise InputError(f"top cell {top_name} in {path} holds no shapes")
    return layout, top
