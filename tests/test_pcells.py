import json
import os
import subprocess
import sys
from contextlib import nullcontext
from pathlib import Path
from xml.etree import ElementTree

import klayout.db as db
import pytest

from amble_carry import layout as layout_module
from amble_carry import tech
from amble_carry.pcells import library, primitives

ROOT = Path(__file__).resolve().parent.parent
MACRO = ROOT / "klayout" / "pymacros" / "amble_carry.lym"
FIRST_GATE = tech.END_EXTENSION + tech.GAT_A / 2
CONTACT_Y = tech.NMOS_WIDTH / 2


def amble_carry():
    return library.register()


library.register()
PCELL_NAMES = amble_carry().layout().pcell_names()


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.technology_name = amble_carry().technology
    return layout


def count(cell, name):
    return db.Region(cell.begin_shapes_rec(primitives.layer(cell.layout(), name))).count()


# REGISTRATION
def test_register_returns_amble_carry():
    registered = library.register()
    assert registered is not None and registered.name() == library.LIBRARY_NAME
    assert library.register().id() == registered.id()


def test_kit_library_in_same_session():
    library.register()
    assert amble_carry() is not None
    assert db.Library.library_by_name(library.KIT_LIBRARY_NAME) is not None


PRIMITIVES = [name for name in PCELL_NAMES
              if getattr(amble_carry().layout().pcell_declaration(name), "family", None) is None]


@pytest.mark.parametrize("name", PRIMITIVES)
def test_primitive_defaults_draw(layout, name):
    cell = layout.create_cell(name, library.LIBRARY_NAME, {})
    assert cell is not None
    assert not cell.bbox().empty()


# Every adder PCell whose stick diagram exists, at its drive.
@pytest.mark.parametrize("cell_name", layout_module.drawn_cells())
def test_adder_pcell_draws(layout, cell_name):
    family, drive = cell_name[len("amble_"):].rsplit("_", 1)
    cell = layout.create_cell(family.upper(), library.LIBRARY_NAME, {"drive": int(drive)})
    assert cell is not None
    assert not cell.bbox().empty()


# The PCells draw a diagram given by its path, and never reach back into the stick step.
def test_adder_pcell_draws_the_diagram_given(layout, tmp_path):
    text = (ROOT / "cells" / "amble_ha_1.stick").read_text()
    narrower = tmp_path / "amble_ha_1.stick"
    narrower.write_text(text.replace("space g0 0.615\n", ""))
    plain = layout.create_cell("HA", library.LIBRARY_NAME, {"drive": 1})
    given = layout.create_cell("HA", library.LIBRARY_NAME, {"drive": 1, "source": str(narrower)})
    poly = primitives.layer(layout, "GatPoly")
    moved = db.Region(given.begin_shapes_rec(poly)) ^ db.Region(plain.begin_shapes_rec(poly))
    assert not moved.is_empty()


def test_pcells_do_not_import_the_stick_step():
    code = "import sys, amble_carry.pcells.library; print('amble_carry.stick' in sys.modules)"
    run = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "False"


def test_every_family_has_a_pcell():
    families = {getattr(amble_carry().layout().pcell_declaration(name), "family", None) for name in PCELL_NAMES}
    assert families - {None} == {"inxa1", "inxa2", "inxa3", "fa", "ha"}


# MOS STACK
def stack(layout, gates, contacts, width=tech.NMOS_WIDTH):
    return primitives.mos_stack(layout.create_cell("stack"), "n", width, gates, contacts)


@pytest.mark.parametrize("pitch, contacted, accepted", [
    (0.50, True, False),
    (0.51, True, True),
    (0.30, False, False),
    (0.31, False, True),
])
def test_gate_pitch(layout, pitch, contacted, accepted):
    middle = [CONTACT_Y] if contacted else []
    outcome = nullcontext() if accepted else pytest.raises(ValueError, match="gate pitch")
    with outcome:
        stack(layout, [FIRST_GATE, FIRST_GATE + pitch], [[CONTACT_Y], middle, [CONTACT_Y]])


def test_contact_off_activ(layout):
    with pytest.raises(ValueError, match="leaves the Activ"):
        stack(layout, [FIRST_GATE], [[CONTACT_Y], [tech.NMOS_WIDTH]])


def test_nodes_per_gate(layout):
    with pytest.raises(ValueError, match="diffusion nodes"):
        stack(layout, [FIRST_GATE], [[CONTACT_Y]])


def test_single_gate_uses_kit_device(layout):
    cell = layout.create_cell("MosStack", library.LIBRARY_NAME, {"device": True})
    children = [layout.cell(index) for index in cell.each_child_cell()]
    assert any(child.is_library_cell() and child.library().name() == library.KIT_LIBRARY_NAME
               for child in children)

    cell.flatten(True)
    gates = db.Region(cell.shapes(primitives.layer(layout, "GatPoly")))
    assert tech.dbu(tech.GAT_A) in [polygon.bbox().width() for polygon in gates.each()]


# CONTACT ROW AND TAP
@pytest.mark.parametrize("length, contacts", [(0.16, 1), (0.49, 1), (0.50, 2)])
def test_contact_row(layout, length, contacts):
    cell = layout.create_cell("ContactRow", library.LIBRARY_NAME, {"length": length})
    assert count(cell, "Cont") == contacts


def test_tap_kind(layout):
    declaration = library.Tap()
    values = {parameter.name: parameter.default for parameter in declaration.get_parameters()}
    values["kind"] = "nokit"
    with pytest.raises(ValueError, match="nokit"):
        declaration.produce(layout, [], list(values.values()), layout.create_cell("tap"))


# AUTORUN MACRO
def test_macro_registers_library(tmp_path):
    macro = ElementTree.parse(MACRO).getroot()
    assert macro.findtext("autorun") == "true"
    assert macro.findtext("interpreter") == "python"

    # The macro runs without __file__ and away from the checkout, so only AMBLE_CARRY_ROOT
    # can put the package on sys.path.
    runner = (
        "import json, sys\n"
        "import klayout.db as pya\n"
        "exec(compile(sys.stdin.read(), 'amble_carry.lym', 'exec'), {'pya': pya, '__name__': '__main__'})\n"
        "print(json.dumps(pya.Library.library_names()))\n"
    )
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    environment["AMBLE_CARRY_ROOT"] = str(ROOT)
    result = subprocess.run([sys.executable, "-c", runner], input=macro.findtext("text"), cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    names = json.loads(result.stdout.splitlines()[-1])
    assert library.LIBRARY_NAME in names and library.KIT_LIBRARY_NAME in names
