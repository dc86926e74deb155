from pathlib import Path

import klayout.db as db
import pytest

from amble_carry.pcells import diagram as sticks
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
    diagram = sticks.parse(text, path)
    layout = db.Layout()
    layout.dbu = tech.DBU
    return sticks.draw(diagram, layout.create_cell(diagram.name))


def pitches(plan):
    return [round(right - left, 4) for left, right in zip(plan.gate_x, plan.gate_x[1:])]


# READING
def test_missing_file_names_the_path(tmp_path):
    path = str(tmp_path / "nowhere.stick")
    with pytest.raises(StickError, match="nowhere.stick"):
        sticks.load(path)


def test_garbled_line_names_file_and_line():
    path = CASES / "stick_garbled.stick"
    number = line_of(path.read_text(), "gaet 1 t3 + narrow")
    with pytest.raises(StickError) as error:
        sticks.load(str(path))
    assert f"{path}:{number}:" in str(error.value)


def test_unequal_gate_counts_fail():
    with pytest.raises(StickError, match="2 n gates and 3 p gates"):
        sticks.load(str(CASES / "stick_gates.stick"))


def test_even_island_fails():
    with pytest.raises(StickError, match="end on a node"):
        sticks.load(str(CASES / "stick_even.stick"))


def test_unknown_gate_names_its_line():
    text = example_text() + "gate 5 t3\n"
    with pytest.raises(StickError) as error:
        sticks.parse(text, "extra.stick")
    assert f"extra.stick:{line_of(text, 'gate 5 t3')}:" in str(error.value)


def test_place_for_a_track_fails():
    with pytest.raises(StickError):
        draw(variant("wire Y h t1 k2 d2", "wire Y h d1 k2 d2"))


# PLACING
def test_example_pitches():
    plan = sticks.Plan(sticks.load(str(EXAMPLE)))
    assert pitches(plan) == pytest.approx([0.51])
    assert plan.width == pytest.approx(4 * tech.SITE_WIDTH)


def test_stacked_pitch():
    plan = sticks.Plan(sticks.load(str(CASES / "stick_stack.stick")))
    assert pitches(plan) == pytest.approx([0.31])


def test_space_under_pitch_fails():
    diagram = sticks.parse(variant("gate 0 t3", "space g0 0.505\ngate 0 t3"))
    with pytest.raises(StickError, match="under the 0.51 um pitch"):
        sticks.Plan(diagram)


def test_inxa2_width_is_whole_sites():
    plan = sticks.Plan(sticks.load(str(CELLS / "amble_inxa2_1.stick")))
    sites = plan.width / tech.SITE_WIDTH
    assert sites == pytest.approx(round(sites))
    assert plan.width >= plan.right + tech.EDGE_MARGIN


@pytest.mark.parametrize("gap, sites", [("0.35", 15), ("0.355", 16)])
def test_width_on_a_site_boundary(gap, sites):
    # a break of 0.35 um puts the last Activ EDGE_MARGIN from the 15th site's edge, 5 nm more takes a 16th
    text = (CELLS / "amble_inxa2_1.stick").read_text().replace("a | c", f"a |{gap} c")
    plan = sticks.Plan(sticks.parse(text))
    assert plan.width == pytest.approx(sites * tech.SITE_WIDTH)
    if sites == 15:
        assert plan.right + tech.EDGE_MARGIN == pytest.approx(15 * tech.SITE_WIDTH)


def test_edge_margin_keeps_psd_enclosure():
    # the row's pSD overhangs the side by 0.07 um and must enclose P+ Activ by 0.18 um
    assert tech.EDGE_MARGIN == pytest.approx(0.11)
    with pytest.raises(StickError, match="under 0.11 um from the cell's side"):
        sticks.Plan(sticks.parse(variant("cell stick_nand2", "cell stick_nand2\nalign d0 0.255")))
    sticks.Plan(sticks.parse(variant("cell stick_nand2", "cell stick_nand2\nalign d0 0.26")))


# ACTIV ENDS
def test_end_moves_the_first_gate():
    plain = sticks.Plan(sticks.load(str(EXAMPLE)))
    longer = sticks.Plan(sticks.parse(variant("gate 0 t3", "end g0 0.54\ngate 0 t3")))
    assert longer.gate_x[0] - longer.node_x[0] == pytest.approx(plain.gate_x[0] - plain.node_x[0] + 0.2)


def test_end_under_the_contacts_fails():
    with pytest.raises(StickError, match="end of g0 of 0.335 um is under the 0.34 um"):
        sticks.Plan(sticks.parse(variant("gate 0 t3", "end g0 0.335\ngate 0 t3")))


def test_end_of_an_inner_gate_fails():
    text = (CELLS / "amble_inxa2_1.stick").read_text().replace("end g0 0.54", "end g1 0.54")
    with pytest.raises(StickError, match="g1 is not the first or last gate of an island"):
        sticks.Plan(sticks.parse(text))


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


def test_wide_output_bar_may_leave_the_grid():
    # an output bar over its contacts is judged by its landing count (pin_access), an input pad is not
    draw(variant("pin Y k2 t1 t7", "pin Y k2+0.05 t1 t7 wide"))
    with pytest.raises(StickError, match="off the 0.48 um grid"):
        draw(variant("pin Y k2 t1 t7", "pin Y k2+0.05 t1 t7"))


def draws_or_fails(text, message):
    if message is None:
        return draw(text)
    with pytest.raises(StickError, match=message):
        draw(text)


def pin_boxes(text):
    """Bounding boxes of the Metal1.pin pieces of a drawn variant, in nm."""
    diagram = sticks.parse(text)
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(diagram.name)
    sticks.draw(diagram, cell)
    return [polygon.bbox() for polygon in db.Region(cell.shapes(layout.layer(*tech.LAYERS["Metal1.pin"]))).each()]


@pytest.mark.parametrize("width, message", [("0.455", None), ("0.26", None), ("0.255", "narrower than a 0.26 um bar"),
                                            ("wid", "unknown pin option")])
def test_output_bar_width(width, message):
    draws_or_fails(variant("pin Y k2 t1 t7", f"pin Y k2 t1 t7 {width}"), message)


def test_output_bar_is_drawn_at_its_width():
    assert db.Box(830, 970, 1285, 3170) in pin_boxes(variant("pin Y k2 t1 t7", "pin Y k2+0.0975 t1 t7 0.455"))


# FLAT PINS (a window of 0.48 +- 0.12 um needs the pad from 0.215 to 0.745 um)
@pytest.mark.parametrize("line, message", [
    ("pin B h 1.62 1.83 0.215 0.745", None),
    ("pin B h 1.62 1.83 0.22 0.745", "reaches no k"),
    ("pin B h 1.62 1.83 0.215 0.74", "reaches no k"),
    ("pin B h 1.62 1.825 0.215 0.745", "0.205 um high"),
    ("pin B h t3 1.83 0.215 0.745", "0.180 um high"),
])
def test_flat_pin_reach_and_height(line, message):
    draws_or_fails(variant("pin B k1 1.535 2.245", line), message)


def test_flat_pin_is_drawn_on_metal1_pin():
    assert db.Box(215, 1620, 745, 1830) in pin_boxes(variant("pin B k1 1.535 2.245", "pin B h 1.62 1.83 0.215 0.745"))


def test_flat_pin_garbled_place_fails():
    with pytest.raises(StickError, match="is not a place across"):
        sticks.parse(variant("pin B k1 1.535 2.245", "pin B h 1.62 1.83 0.215 t3"))


def test_stick_flat_reach():
    assert sticks.flat_reach(0.215, 0.745) == [0.48]
    assert sticks.flat_reach(0.215, 1.225) == [0.48, 0.96]
    assert sticks.flat_reach(0.216, 0.745) == []


# METAL2 JUMPERS
def test_jumper_draws_two_vias_and_metal2():
    text = example_text() + "jumper B 1.43 0.5 1.0\n"
    diagram = sticks.parse(text)
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(diagram.name)
    sticks.draw(diagram, cell)
    vias = [polygon.bbox() for polygon in db.Region(cell.shapes(layout.layer(*tech.LAYERS["Via1"]))).each()]
    metal2 = [polygon.bbox() for polygon in db.Region(cell.shapes(layout.layer(*tech.LAYERS["Metal2"]))).each()]
    assert sorted(vias) == [db.Box(405, 1335, 595, 1525), db.Box(905, 1335, 1095, 1525)]
    assert metal2 == [db.Box(355, 1330, 1145, 1530)]


@pytest.mark.parametrize("end, passes", [("0.91", True), ("0.905", False)])
def test_jumper_needs_room_for_two_vias(end, passes):
    # two Via1 need 0.19 + 0.22 = 0.41 um between centres
    draws_or_fails(example_text() + f"jumper B 1.43 0.5 {end}\n", None if passes else "shorter than two Via1")


def test_jumper_with_a_garbled_place_fails():
    with pytest.raises(StickError, match="cannot read the places"):
        sticks.parse(example_text() + "jumper B t9 0.5 1.0\n")


# BRIDGES
def test_bridged_gate_needs_no_contact():
    text = (CELLS / "amble_inxa2_1.stick").read_text()
    assert "bridge g5 g6 t3" in text
    draw(text)
    with pytest.raises(StickError, match="gate 6 .* has no contact"):
        draw(text.replace("bridge g5 g6 t3", ""))


def test_bridge_of_two_nets_fails():
    text = (CELLS / "amble_inxa2_1.stick").read_text().replace("bridge g5 g6 t3", "bridge g4 g5 t3")
    with pytest.raises(StickError, match="bridge joins gates 4 and 5"):
        draw(text)


def test_gate_without_contact_fails():
    with pytest.raises(StickError, match="gate 1 .* has no contact"):
        draw(variant("gate 1 t3 + narrow\n", ""))
