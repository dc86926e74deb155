import argparse
import json
import multiprocessing
import os
import sys
import time

from .. import catalogue
from ..abstract import AbstractError
from . import arcs as arcs_module
from . import core, liberty, spice

GENERATOR = "amble_carry.characterise"


def job(task):
    kind, corner, cell_name, payload, folder, netlist, loads = task
    try:
        if kind == "leakage":
            leakage, cost = core.leakage(cell_name, corner, netlist, folder)
            return task[:4], leakage, cost, None
        arc, slews = payload
        results, cost = core.arc_points(arc, corner, netlist, slews, loads, folder)
        return task[:4], results, cost, None
    except (spice.SpiceError, OSError, ValueError) as error:
        return task[:4], None, None, str(error)


def release_arcs():
    """Arcs of every cell of the catalogue at every locked corner."""
    return len(core.corners()) * sum(len(arcs_module.cell_arcs(name)) for name in catalogue.cells())


def projection(per_arc, cores=(8, 2)):
    count = release_arcs()
    return (f"characterisation projection: {count} arcs at {per_arc:.1f} core-seconds an arc take "
            + ", ".join(f"{count * per_arc / number / 60:.1f} min on {number} cores" for number in cores))


def sdf_condition(side):
    return " && ".join(f"{pin} == 1'b{value}" for pin, value in side)


def cell_data(cell_name, corner, leakage, arc_results, slews, loads, lef_folder):
    cell = catalogue.cell(cell_name)
    by_state = {tuple(sorted(state.items())): value for state, value in leakage}
    per_arc, charges = {}, {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    for arc in arcs_module.cell_arcs(cell_name):
        per_arc[arc], charge = core.tables(arc, corner, arc_results[arc], by_state, loads)
        for direction in ("rise", "fall"):
            charges[arc.related][direction].append(charge[direction])
    entries = []
    for (related, pin), group in arcs_module.groups(list(per_arc)).items():
        if group[0].side:
            for arc in group:
                entries.append({"related": related, "pin": pin, "when": arc.when, "sdf": sdf_condition(arc.side),
                                "sense": arc.sense, "tables": per_arc[arc]})
        entries.append({"related": related, "pin": pin, "when": "", "sdf": "",
                        "sense": arcs_module.combined_sense(group), "tables": core.combine(group, per_arc)})
    capacitance = {}
    for pin, values in charges.items():
        if not values["rise"]:
            raise ValueError(f"{cell_name}: input {pin} has no arc, so no capacitance")
        capacitance[pin] = core.pin_capacitance(values)
    return {"area": core.lef_area(os.path.join(lef_folder, cell_name + ".lef")), "leakage": leakage,
            "arcs": entries, "capacitance": capacitance}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m " + GENERATOR)
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--runs", default="build/char")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--corner", action="append", help="corner name (default: every locked corner)")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    slews, loads = liberty.kit_grid()
    corners = [corner for corner in core.corners() if not args.corner or corner["name"] in args.corner]
    if args.corner and len(corners) != len(args.corner):
        parser.error(f"unknown corner among {args.corner}")

    # JOBS (slow and fast corners first)
    tasks = []
    for corner in corners:
        for cell_name in args.cells:
            netlist = os.path.join(args.netlists, cell_name + ".spice")
            if not os.path.isfile(netlist):
                print(f"{netlist}: no extracted netlist (run signoff extract)", file=sys.stderr)
                return 1
            base = os.path.join(args.runs, corner["name"], cell_name)
            tasks.append(("leakage", corner, cell_name, None, os.path.join(base, "leakage"), netlist, loads))
            for arc in arcs_module.cell_arcs(cell_name):
                tasks.append(("arc", corner, cell_name, (arc, slews), os.path.join(base, arc.name), netlist, loads))

    arcs = sum(1 for task in tasks if task[0] == "arc")
    transients = arcs * len(slews) * len(loads)
    started = time.time()
    results, errors, costs = {}, [], []
    done = 0
    with multiprocessing.Pool(args.workers) as pool:
        for key, result, cost, error in pool.imap_unordered(job, tasks):
            if error:
                errors.append(error)
                continue
            costs.append(cost)
            if key[0] == "leakage":
                results[(key[0], key[1]["name"], key[2], None)] = result
                continue
            results[(key[0], key[1]["name"], key[2], key[3][0])] = result
            done += len(slews) * len(loads)
            print(f"characterisation: {done} of {transients} transients done, {time.time() - started:.0f} s", flush=True)
    if errors:
        for error in errors:
            print(error, file=sys.stderr)
        return 1
    wall = time.time() - started
    total = {key: sum(cost[key] for cost in costs) for key in ("processes", "iterations", "points", "work", "seconds")}
    per_arc = total["seconds"] / arcs
    print(f"characterisation: {transients} transients for {arcs} arcs at {len(corners)} corners in "
          f"{wall:.0f} s with {args.workers} workers, {per_arc:.1f} core-seconds an arc")
    print(f"characterisation cost: {total['processes']} processes, "
          f"{total['work'] / arcs:.4g} transistor-iterations and {total['points'] / arcs:.4g} time points an arc")
    print(projection(per_arc))

    # LIBERTY
    os.makedirs(args.out, exist_ok=True)
    for corner in corners:
        cells = {}
        for cell_name in args.cells:
            leakage = results[("leakage", corner["name"], cell_name, None)]
            arc_results = {key[3]: value for key, value in results.items()
                           if key[0] == "arc" and key[1] == corner["name"] and key[2] == cell_name}
            try:
                cells[cell_name] = cell_data(cell_name, corner, leakage, arc_results, slews, loads, args.lef)
            except (AbstractError, ValueError) as error:
                print(f"{cell_name}: {error}", file=sys.stderr)
                return 1
        name = f"amble_carry_{corner['name']}"
        text = liberty.library(name, corner, cells, slews, loads,
                               f"{GENERATOR} from {args.netlists} with ngspice")
        path = os.path.join(args.out, name + ".lib")
        with open(path, "w") as handle:
            handle.write(text)
        with open(os.path.join(args.runs, corner["name"], "tables.json"), "w") as handle:
            json.dump({cell: data["arcs"] for cell, data in cells.items()}, handle, indent=1)
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
