import json
import os

import pytest

from amble_carry import datasheet

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(__file__))


def test_table3_counts_come_from_the_fixture():
    counts = datasheet.paper_transistors(os.path.join(ROOT, datasheet.TABLE3))
    assert counts["InXA2"] == 8
    assert counts["InXA1"] == 6 and counts["InXA3"] == 6


def test_garbled_table_line_fails():
    with pytest.raises(datasheet.DatasheetError, match="table3_garbled.txt:4: cannot read"):
        datasheet.paper_transistors(os.path.join(CASES, "table3_garbled.txt"))


def test_missing_table_row_fails():
    with pytest.raises(datasheet.DatasheetError, match="no row for InXA2"):
        datasheet.paper_transistors(os.path.join(CASES, "table3_short.txt"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="table3.txt"):
        datasheet.paper_transistors(str(tmp_path / "table3.txt"))


def test_missing_area_figure_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {}}))
    schematics = tmp_path / "schematic"
    schematics.mkdir()
    (schematics / "amble_inxa2_1.spice").write_text(
        ".SUBCKT amble_inxa2_1 X Y CI S CO VDD VSS\nxm0 S X VSS VSS sg13_lv_nmos w='740n'\n.ENDS\n")
    lef = tmp_path / "lef"
    lef.mkdir()
    (lef / "amble_inxa2_1.lef").write_text("MACRO amble_inxa2_1\n  SIZE 9.12 BY 3.78 ;\nEND amble_inxa2_1\n")
    with pytest.raises(datasheet.DatasheetError, match="no figure amble_inxa2_1.area_um2"):
        datasheet.rows(["amble_inxa2_1"], str(report), str(lef), str(schematics),
                       os.path.join(ROOT, datasheet.TABLE3))
    report.write_text(json.dumps({"figures": {"amble_inxa2_1.area_um2": 34.474}}))
    table, _ = datasheet.rows(["amble_inxa2_1"], str(report), str(lef), str(schematics),
                              os.path.join(ROOT, datasheet.TABLE3))
    assert table == [{"cell": "amble_inxa2_1", "transistors": 1, "paper": 8, "sites": 19, "target": 12,
                      "area": 34.474}]
