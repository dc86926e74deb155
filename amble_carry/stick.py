import os

import klayout.db as db

from . import tech
from .pcells import diagram as sticks
from .pcells.library import ERRORS, LIBRARY_NAME, register
from .pcells.diagram import StickError

STICK_FOLDER = sticks.CELLS


def stick_path(cell):
    return sticks.diagram_path(cell, STICK_FOLDER)


def build(name, out_path=None, library=True):
    """Writes the flat GDS of one cell. With library set, the cell comes from the AmbleCarry PCell."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    path = stick_path(name)
    diagram = sticks.load(path)
    if diagram.name != name:
        raise StickError(f"{diagram.path}: names cell {diagram.name}, not {name}")
    if library:
        register()
        family, drive = name[len("amble_"):].rsplit("_", 1)
        ERRORS.pop(name, None)
        variant = layout.create_cell(family.upper(), LIBRARY_NAME, {"drive": int(drive), "source": path})
        if variant is None:
            raise StickError(f"{LIBRARY_NAME} has no {family.upper()} PCell")
        if name in ERRORS:
            raise ERRORS.pop(name)
        top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        sticks.flatten(top)
    else:
        sticks.draw(diagram, top)
    layout.cleanup()
    if out_path:
        os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        layout.write(out_path, options)
    return layout, top
