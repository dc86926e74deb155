import os

import pytest

from amble_carry import layout, pin_access
from amble_carry.tech import kit_path

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DRAWN = layout.drawn_cells()

# Listed misses: pins of the drawn cells that do not yet reach their bar. Each runs as a strict
# xfail, so a fix shows up. None is open since both cells were relaid with flat input pads and
# room beside the output bars.
MISSES = {}

CASE = """MACRO case
  SIZE 4.8 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 1.4 1 1.61 2 ;
    END
  END A
  OBS
    LAYER Metal1 ;
      RECT 0.5 0.5 {edge} 2.5 ;
  END
END case
"""


# SPACING AT THE LANDING
def test_landing_that_keeps_the_space_counts():
    # the only track, 1.44 um, takes a landing from 1.335 um, 0.18 um from the obstacle
    macro = pin_access.read_lef(CASE.format(edge="1.155"))["case"]
    assert pin_access.placements(macro, "A", 480, False) == ([0], 1)


def test_landing_short_of_the_space_by_5_nm_does_not_count():
    macro = pin_access.read_lef(CASE.format(edge="1.16"))["case"]
    assert pin_access.placements(macro, "A", 480, False) == ([], 1)


@pytest.mark.parametrize("track, counts", [(105, True), (100, False)])
def test_landing_stays_within_the_cell(track, counts):
    # the upright landing is 210 nm wide: centred 105 nm from the side it just fits, 5 nm less leaves the cell
    assert pin_access.lands((0, 1000, 210, 2000), [], track, (0, 4800)) is counts
    assert pin_access.lands((4590, 1000, 4800, 2000), [], 4800 - track, (0, 4800)) is counts


@pytest.mark.parametrize("gap, counts", [(210, True), (205, False)])
def test_via_keeps_metal2_space_to_the_cells_metal2(gap, counts):
    # the landing on track 105 has Metal2 from x = 5 to 205; a jumper gap nm to its right
    metal2 = [(205 + gap, 0, 1000, 3000)]
    assert pin_access.lands((0, 1000, 210, 2000), [], 105, (0, 4800), metal2) is counts


def test_lef_metal2_is_read_from_pins_and_obs():
    text = CASE.format(edge="0.6").replace("      RECT 0.5 0.5 0.6 2.5 ;\n",
                                           "      RECT 0.5 0.5 0.6 2.5 ;\n    LAYER Metal2 ;\n      RECT 1 1.4 3 1.6 ;\n")
    macro = pin_access.read_lef(text)["case"]
    assert macro.metal2 == [(1000, 1400, 3000, 1600)]
    assert macro.obstructions == [(500, 500, 600, 2500)]


def test_mirror_is_seen():
    # 4.865 um wide, the mirrored pad is centred on the track at 3.36 um, so its landing needs no room
    macro = pin_access.read_lef(CASE.format(edge="1.16").replace("SIZE 4.8 BY", "SIZE 4.865 BY"))["case"]
    assert pin_access.placements(macro, "A", 480, False) == ([], 1)
    assert pin_access.placements(macro, "A", 480, True) == ([0], 1)


def test_stock_grid_has_seven_offsets():
    macro = pin_access.read_lef(CASE.format(edge="0.6"))["case"]
    assert pin_access.placements(macro, "A", 420, False)[1] == 7


# BROKEN INPUT
def test_garbled_rectangle_fails():
    with pytest.raises(pin_access.LefError, match="cannot read"):
        pin_access.read_lef(CASE.format(edge="1.1x"))


def test_text_without_macro_fails():
    with pytest.raises(pin_access.LefError, match="no MACRO"):
        pin_access.read_lef("VERSION 5.7 ;\n")


def test_macro_without_size_fails():
    with pytest.raises(pin_access.LefError, match="no SIZE"):
        pin_access.read_lef(CASE.format(edge="0.6").replace("  SIZE 4.8 BY 3.78 ;\n", ""))


def test_pin_without_metal1_fails():
    macro = pin_access.read_lef(CASE.format(edge="0.6").replace("LAYER Metal1 ;\n        RECT",
                                                                  "LAYER Metal2 ;\n        RECT"))["case"]
    with pytest.raises(pin_access.LefError, match="no Metal1"):
        pin_access.placements(macro, "A", 480, False)


def test_missed_offsets_are_named():
    rows = [("S", "OUTPUT", "stock", "R0", [0, 1, 2, 3, 6], 7), ("A", "INPUT", "stock", "MY", [0, 1, 2, 3, 4], 7),
            ("A", "INPUT", "block", "R0", [], 1)]
    assert pin_access.misses(rows) == [("S", "stock", "R0", 5, 7, [4, 5]), ("A", "block", "R0", 0, 1, [0])]


# THE KIT'S CELLS
def test_kit_xor2_pins_land_at_every_offset():
    with open(kit_path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")) as handle:
        macro = pin_access.read_lef(handle.read(), "kit")["sg13g2_xor2_1"]
    rows = pin_access.report(macro)
    assert pin_access.misses(rows) == []
    assert all(len(landed) == count for _, _, _, _, landed, count in rows)


# THE DRAWN CELLS
def cases():
    for cell in DRAWN:
        for pin in ("X", "Y", "CI", "S", "CO"):
            marks = [pytest.mark.xfail(strict=True, reason=MISSES[(cell, pin)])] if (cell, pin) in MISSES else []
            yield pytest.param(cell, pin, marks=marks, id=f"{cell}-{pin}")


@pytest.mark.parametrize("cell, pin", list(cases()))
def test_drawn_pin_lands_on_both_grids(cell, pin):
    path = os.path.join(ROOT, "build", "lef", f"{cell}.lef")
    assert os.path.isfile(path), "run make lef first"
    with open(path) as handle:
        macro = pin_access.read_lef(handle.read(), path)[cell]
    rows = pin_access.report(macro, [pin])
    for row in rows:
        print(f"{cell} {row[0]} {row[2]} grid {row[3]}: {len(row[4])} of {row[5]}")
    assert pin_access.misses(rows) == []
