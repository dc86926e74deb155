import json
import os

import klayout.db as db
import pytest

from amble_carry import block_report


def path(corner, slack, kind="max"):
    return (f"Startpoint: a (rising edge-triggered flip-flop clocked by clk)\nEndpoint: b\n"
            f"Path Group: clk\nPath Type: {kind}\nCorner: {corner}\n\n   1.00   data arrival time\n"
            f"                                  {slack}   slack ({'MET' if slack >= 0 else 'VIOLATED'})\n")


@pytest.mark.parametrize("order", [(1.5, 0.7), (0.7, 1.5)])
def test_least_slow_slack_in_either_order(order):
    text = "\n".join([path("fast", 0.1), path("slow", order[0]), path("slow", order[1]), path("slow", -9.0, "min")])
    assert block_report.slowest_setup_slack(text) == 0.7


def test_negative_slack_is_read():
    assert block_report.slowest_setup_slack(path("slow", -0.25)) == -0.25


def test_no_slow_path_fails():
    with pytest.raises(block_report.ReportError, match="no max path at the slow corner"):
        block_report.slowest_setup_slack(path("fast", 1.0))


def test_path_without_slack_fails():
    broken = path("slow", 1.0).replace("slack (MET)", "slack")
    with pytest.raises(block_report.ReportError, match="without its corner or slack"):
        block_report.slowest_setup_slack(broken)


def make_flow(folder, metrics, report):
    logs = folder.joinpath("logs", *block_report.SUBPATH)
    reports = folder.joinpath("reports", *block_report.SUBPATH)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "6_report.json").write_text(json.dumps(metrics))
    (reports / "6_finish.rpt").write_text(report)


def test_figures_from_a_flow(tmp_path):
    make_flow(tmp_path, {"finish__design__instance__area": 100.0, "finish__design__instance__utilization": 0.2,
                         "finish__design__instance__count": 12}, path("slow", 2.0))
    assert block_report.figures(str(tmp_path)) == {"area_um2": 100.0, "utilisation": 0.2, "cells": 12,
                                                   "slow_setup_slack_ns": 2.0}


def test_missing_figure_fails(tmp_path):
    make_flow(tmp_path, {"finish__design__instance__area": 100.0}, path("slow", 2.0))
    with pytest.raises(block_report.ReportError, match="no finish__design__instance__utilization"):
        block_report.figures(str(tmp_path))


def test_missing_report_fails(tmp_path):
    with pytest.raises(block_report.ReportError, match="6_report.json"):
        block_report.figures(str(tmp_path))


# VIA1 ON OUR PADS
def routed(tmp_path, cell_name="amble_case"):
    """Two instances of a cell with an upright pad, a flat pad and two rails, and cuts on pads and rails."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    cell.shapes(layout.layer(8, 2)).insert(db.Box(0, 500, 210, 1200))       # upright signal pad
    cell.shapes(layout.layer(8, 2)).insert(db.Box(0, -220, 960, 220))       # VSS rail
    cell.shapes(layout.layer(8, 2)).insert(db.Box(0, 3560, 960, 4000))      # VDD rail
    cell.shapes(layout.layer(8, 2)).insert(db.Polygon([db.Point(300, 1500), db.Point(300, 1710),
                                                         db.Point(900, 1710), db.Point(900, 1400),
                                                         db.Point(700, 1400), db.Point(700, 1500)]))  # flat L pad
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(400, 0))))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(1300, 0))))
    cuts = [(480, 800), (1400, 800),         # upright pads, on and off the grid
            (960, 1600), (1700, 1600),      # flat pads, on and off the grid
            (960, 0), (1440, 3780)]         # rails
    for x, y in cuts:
        top.shapes(layout.layer(19, 0)).insert(db.Box(x - 95, y - 95, x + 95, y + 95))
    path = tmp_path / "routed.gds"
    layout.write(str(path))
    return str(path)


def test_cuts_on_pads_on_and_off_the_tracks(tmp_path):
    assert block_report.pad_access(routed(tmp_path)) == (4, 2)


def test_block_without_our_cells_fails(tmp_path):
    with pytest.raises(block_report.ReportError, match="no amble_\\* cell"):
        block_report.pad_access(routed(tmp_path, "kit_case"))


def test_missing_routed_gds_fails(tmp_path):
    with pytest.raises(block_report.ReportError, match="no routed GDS"):
        block_report.pad_access(str(tmp_path / "none.gds"))
