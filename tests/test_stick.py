from pathlib import Path

import klayout.db as db
import pytest

from amble_carry import stick, tech
from amble_carry.stick import StickError

CASES = Path(__file__).resolve().parent / "cases"
CELLS = Path(__file__).resolve().parent.parent / "cells"
EXAMPLE = CASES / "stick_nand2.stick"


def example_text():
    return EXAMPLE.read_text()


def variant(old, new):
    text = example_text()
    assert old in text
    return text.replace(old, new)


def line_of(text, wanted):
    return text.splitlines().index(wanted) + 1


def draw(text, path="variant.stick"):
    diagram = stick.parse(text, path)
    layout = db.Layout()
    layout.dbu = tech.DBU
    return stick.draw(diagram, layout.create_cell(diagram.name))


def pitches(plan):
    return [round(right - left, 4) for left, right in zip(plan.gate_x, plan.gate_x[1:])]


# READING
def test_missing_file_names_the_path(tmp_path):
    path = str(tmp_path / "nowhere.stick")
    with pytest.raises(StickError, match="nowhere.stick"):
        stick.load(path)


def test_garbled_line_names_file_and_line():
    path = CASES / "stick_garbled.stick"
    number = line_of(path.read_text(), "gaet 1 t3 + narrow")
    with pytest.raises(StickError) as error:
        stick.load(str(path))
    assert f"{path}:{number}:" in str(error.value)


def test_unequal_gate_counts_fail():
    with pytest.raises(StickError, match="2 n gates and 3 p gates"):
        stick.load(str(CASES / "stick_gates.stick"))


def test_even_island_fails():
    with pytest.raises(StickError, match="end on a node"):
        stick.load(str(CASES / "stick_even.stick"))


def test_unknown_gate_names_its_line():
    text = example_text() + "gate 5 t3\n"
    with pytest.raises(StickError) as error:
        stick.parse(text, "extra.stick")
    assert f"extra.stick:{line_of(text, 'gate 5 t3')}:" in str(error.value)


def test_place_for_a_track_fails():
    with pytest.raises(StickError):
        draw(variant("wire Y h t1 k2 d2", "wire Y h d1 k2 d2"))


# PLACING
def test_example_pitches():
    plan = stick.Plan(stick.load(str(EXAMPLE)))
    assert pitches(plan) == pytest.approx([0.51])
    assert plan.width == pytest.approx(4 * tech.SITE_WIDTH)


def test_stacked_pitch():
    plan = stick.Plan(stick.load(str(CASES / "stick_stack.stick")))
    assert pitches(plan) == pytest.approx([0.31])


def test_space_under_pitch_fails():
    diagram = stick.parse(variant("gate 0 t3", "space g0 0.505\ngate 0 t3"))
    with pytest.raises(StickError, match="under the 0.51 um pitch"):
        stick.Plan(diagram)


def test_inxa2_width_is_whole_sites():
    plan = stick.Plan(stick.load(str(CELLS / "amble_inxa2_1.stick")))
    sites = plan.width / tech.SITE_WIDTH
    assert sites == pytest.approx(round(sites))
    assert plan.width >= plan.right + tech.EDGE_MARGIN


def test_width_on_a_site_boundary():
    text = (CELLS / "amble_inxa2_1.stick").read_text().replace("|1.975", "|1.72")
    plan = stick.Plan(stick.parse(text))
    assert plan.right + tech.EDGE_MARGIN == pytest.approx(18 * tech.SITE_WIDTH)
    assert plan.width == pytest.approx(18 * tech.SITE_WIDTH)


# DRAWING
def test_example_builds(tmp_path, monkeypatch):
    monkeypatch.setattr(stick, "STICK_FOLDER", str(CASES))
    target = tmp_path / "stick_nand2.gds"
    stick.build("stick_nand2", str(target), library=False)

    layout = db.Layout()
    layout.read(str(target))
    boundary = layout.cell("stick_nand2").dbbox_per_layer(layout.layer(*tech.LAYERS["prBoundary"]))
    assert boundary.width() == pytest.approx(1.92)
    assert boundary.height() == pytest.approx(tech.ROW_HEIGHT)


def test_pin_off_grid_fails():
    with pytest.raises(StickError, match="off the 0.48 um grid"):
        draw(variant("pin B k1 1.535 2.245", "pin B k1+0.05 1.535 2.245"))


@pytest.mark.parametrize("start, end, passes", [
    (1.535, 2.245, True),
    (1.54, 2.245, False),       # 5 nm short of the 1.68 um track
    (1.535, 2.24, False),       # 5 nm short of the 2.10 um track
])
def test_pin_needs_two_tracks(start, end, passes):
    text = variant("pin B k1 1.535 2.245", f"pin B k1 {start} {end}")
    if passes:
        draw(text)
    else:
        with pytest.raises(StickError, match="covers 1 Metal2 tracks"):
            draw(text)


def test_gate_without_contact_fails():
    with pytest.raises(StickError, match="gate 1 .* has no contact"):
        draw(variant("gate 1 t3 + narrow\n", ""))
