import json
import os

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
