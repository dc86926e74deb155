import argparse
import json
import os
import re
import sys

import klayout.db as db

from .tech import LAYERS, PIN_PITCH, ROW_HEIGHT

RESULTS = os.path.join("build", "block", "flow")
FINAL_GDS = os.path.join("build", "block", "6_final.gds")
SUBPATH = ("ihp-sg13g2", "adder_bank", "base")
FIGURES = {
    "area_um2": "finish__design__instance__area",
    "utilisation": "finish__design__instance__utilization",
    "cells": "finish__design__instance__count",
}


class ReportError(ValueError):
    pass


def slowest_setup_slack(text, corner="slow", where="report"):
    """Least slack of the max paths that the finish report gives for one corner."""
    slacks = []
    for block in re.split(r"\n(?=Startpoint: )", text):
        if "Path Type: max" not in block:
            continue
        corner_match = re.search(r"^Corner: (\S+)", block, re.M)
        slack_match = re.search(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", block, re.M)
        if not corner_match or not slack_match:
            raise ReportError(f"{where}: a max path without its corner or slack")
        if corner_match.group(1) == corner:
            slacks.append(float(slack_match.group(1)))
    if not slacks:
        raise ReportError(f"{where}: no max path at the {corner} corner")
    return min(slacks)


def pad_access(path, prefix="amble_", pitch=PIN_PITCH):
    """Via1 cuts on the signal pads of our cells in a routed GDS, and those off the Metal2 tracks.

    A signal pad is a Metal1.pin shape clear of the rails, upright or flat. The rails are pads too,
    and each reaches past the row's edge at y = 0 or y = ROW_HEIGHT.
    """
    if not os.path.isfile(path):
        raise ReportError(f"{path}: no routed GDS")
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ReportError(f"{path}: {len(tops)} top cells")
    top = tops[0]
    step = round(pitch / layout.dbu)
    top_edge = round(ROW_HEIGHT / layout.dbu)
    cuts = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Via1"])))
    pad_layer = layout.layer(*LAYERS["Metal1.pin"])
    cells = total = off_grid = 0
    for instance in top.each_inst():
        if not instance.cell.name.startswith(prefix):
            continue
        cells += 1
        pads = [polygon for polygon in db.Region(instance.cell.shapes(pad_layer)).each()
                if polygon.bbox().bottom > 0 and polygon.bbox().top < top_edge]
        for pad in db.Region(pads).transformed(instance.cplx_trans).each():
            for cut in cuts.interacting(db.Region(pad)).each():
                total += 1
                off_grid += cut.bbox().center().x % step != 0
    if not cells:
        raise ReportError(f"{path}: no {prefix}* cell")
    return total, off_grid


def figures(flow=RESULTS):
    metrics = os.path.join(flow, "logs", *SUBPATH, "6_report.json")
    finish = os.path.join(flow, "reports", *SUBPATH, "6_finish.rpt")
    try:
        with open(metrics) as handle:
            data = json.load(handle)
        with open(finish) as handle:
            report = handle.read()
    except OSError as error:
        raise ReportError(f"{error.filename}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics}: {error}") from None
    found = {}
    for name, key in FIGURES.items():
        if key not in data:
            raise ReportError(f"{metrics}: no {key}")
        found[name] = data[key]
    found["slow_setup_slack_ns"] = slowest_setup_slack(report, "slow", finish)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m amble_carry.block_report")
    parser.add_argument("--flow", default=RESULTS)
    parser.add_argument("--gds", default=FINAL_GDS)
    args = parser.parse_args(argv)
    try:
        found = figures(args.flow)
    except ReportError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"block: area {found['area_um2']:.1f} um2, utilisation {100 * found['utilisation']:.1f}%, "
          f"{found['cells']} cells, worst setup slack {found['slow_setup_slack_ns']:.2f} ns at the slow corner")
    try:
        total, off_grid = pad_access(args.gds)
    except ReportError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"block: {total} Via1 cuts on the signal pads of our cells, {off_grid} off the 0.48 um Metal2 tracks")
    return 0


if __name__ == "__main__":
    sys.exit(main())
