import os

import klayout.db as db
import pytest

from amble_carry import antenna

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCK = os.path.join(ROOT, "build", "block", "6_final.gds")

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>Ant.a</name></category>
  <category><name>Ant.b_Metal1</name></category>
 </categories>
 <items>{items}</items>
</report-database>
"""
ITEM = "<item><category>'{rule}'</category><cell>top</cell></item>"


# REPORT READING
def test_clean_report_counts_zero(tmp_path):
    path = tmp_path / "clean.lyrdb"
    path.write_text(REPORT.format(items=""))
    assert antenna.counts(str(path)) == {"Ant.a": 0, "Ant.b_Metal1": 0}


def test_markers_are_counted_by_rule(tmp_path):
    path = tmp_path / "two.lyrdb"
    path.write_text(REPORT.format(items=ITEM.format(rule="Ant.b_Metal1") * 2))
    assert antenna.counts(str(path)) == {"Ant.a": 0, "Ant.b_Metal1": 2}


def test_missing_report_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="no report"):
        antenna.counts(str(tmp_path / "none.lyrdb"))


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "garbled.lyrdb"
    path.write_text(REPORT.format(items="")[:200])
    with pytest.raises(antenna.AntennaError, match="cannot read"):
        antenna.counts(str(path))


def test_report_without_rules_fails(tmp_path):
    path = tmp_path / "empty.lyrdb"
    path.write_text('<?xml version="1.0"?>\n<report-database><categories/></report-database>\n')
    with pytest.raises(antenna.AntennaError, match="lists no rule"):
        antenna.counts(str(path))


def test_marker_of_an_unknown_rule_fails(tmp_path):
    path = tmp_path / "unknown.lyrdb"
    path.write_text(REPORT.format(items=ITEM.format(rule="Ant.z")))
    with pytest.raises(antenna.AntennaError, match="unknown rule"):
        antenna.counts(str(path))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="no GDS file"):
        antenna.run(str(tmp_path / "none.gds"), str(tmp_path / "run"), "top")


# A GATE UNDER A LARGE PLATE
def test_the_deck_sees_a_gate_under_a_large_metal1_plate(tmp_path):
    """A 0.13 um by 0.15 um gate wired to 100 um2 of Metal1, far past the ratio of 200."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("antenna_case")
    top.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 150))          # Activ
    top.shapes(layout.layer(5, 0)).insert(db.Box(435, -180, 565, 900))      # GatPoly
    top.shapes(layout.layer(5, 0)).insert(db.Box(350, 600, 650, 900))
    top.shapes(layout.layer(6, 0)).insert(db.Box(420, 670, 580, 830))       # Cont
    top.shapes(layout.layer(8, 0)).insert(db.Box(-5000, 600, 5000, 10600))  # Metal1
    path = tmp_path / "antenna_case.gds"
    layout.write(str(path))
    found = antenna.run(str(path), str(tmp_path / "run"), "antenna_case")
    assert found["Ant.b_Metal1"] == 1


# THE ROUTED BLOCK
def test_routed_block_has_no_antenna_marker(tmp_path):
    assert os.path.isfile(BLOCK), "run make block first"
    found = antenna.run(BLOCK, str(tmp_path / "run"), "adder_bank")
    print(f"antenna: {sum(found.values())} markers over {len(found)} rules on {BLOCK}")
    assert len(found) >= 30
    assert {rule: count for rule, count in found.items() if count} == {}
