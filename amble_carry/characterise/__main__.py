import argparse
import json
import os
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait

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
            return task, leakage, cost, None
        arc, slews, points = payload
        results, cost = core.point_runs(arc, corner, netlist, slews, loads, points, folder)
        return task, results, cost, None
    except (spice.SpiceError, OSError, ValueError) as error:
        return task, None, None, str(error)


def release_arcs():
    """Arcs of every cell of the catalogue at every locked corner."""
    return len(core.corners()) * sum(len(arcs_module.cell_arcs(name)) for name in catalogue.cells())


def projection(per_arc, cores=(8, 2)):
    count = release_arcs()
    return (f"characterisation projection: {count} arcs at {per_arc:.1f} core-seconds an arc take "
            + ", ".join(f"{count * per_arc / number / 60:.1f} min on {number} cores" for number in cores))


def sdf_condition(side):
    return " && ".join(f"{pin} == 1'b{value}" for pin, value in side)


def cell_data(cell_name, corner, leakage, probes, rests, kept, slews, loads, lef_folder):
    """Area, leakage, arcs and pin capacitances of one cell at one corner.

    probes and rests hold the raw points of each state arc on the sub-grid and on the rest of the full
    grid, and kept the states picked for each pin pair and output edge.
    """
    cell = catalogue.cell(cell_name)
    by_state = core.supply_leakage(leakage)
    sub_slews, sub_loads = core.sub_grid(slews, loads)
    per_arc, charges = {}, {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    for arc in arcs_module.cell_arcs(cell_name):
        per_arc[arc], charge = core.probe_tables(arc, corner, probes[arc], by_state, slews, loads)
        for direction in ("rise", "fall"):
            charges[arc.related][direction].append(charge[direction])
    entries = []
    for (related, pin), group in arcs_module.groups(list(per_arc)).items():
        if group[0].side:
            for arc in group:
                entries.append({"related": related, "pin": pin, "when": arc.when, "sdf": sdf_condition(arc.side),
                                "sense": arc.sense, "tables": per_arc[arc], "grid": (sub_slews, sub_loads)})
        combined = core.pin_pair_tables(kept[(related, pin)], probes, rests, corner, by_state, slews, loads)
        entries.append({"related": related, "pin": pin, "when": "", "sdf": "",
                        "sense": arcs_module.combined_sense(group), "tables": combined, "grid": (slews, loads)})
    capacitance = {}
    for pin, values in charges.items():
        if not values["rise"]:
            raise ValueError(f"{cell_name}: input {pin} has no arc, so no capacitance")
        capacitance[pin] = core.pin_capacitance(values)
    return {"area": core.lef_area(os.path.join(lef_folder, cell_name + ".lef")),
            "leakage": [(state, total) for state, total, _ in leakage],
            "arcs": entries, "capacitance": capacitance}


def kept_record(kept):
    """The states kept at full grid, as text, by pin pair and output edge."""
    return {f"{related} to {pin}, {direction}": [arc.when or "any" for arc in chosen]
            for (related, pin), by_direction in kept.items() for direction, chosen in by_direction.items()}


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
    # Every state's probe runs first. Once every probe of a pin pair is in, the states kept for an
    # output edge run the rest of the full grid with the input edge that makes it.
    tasks, waiting = [], {}
    for corner in corners:
        for cell_name in args.cells:
            netlist = os.path.join(args.netlists, cell_name + ".spice")
            if not os.path.isfile(netlist):
                print(f"{netlist}: no extracted netlist (run signoff extract)", file=sys.stderr)
                return 1
            base = os.path.join(args.runs, corner["name"], cell_name)
            tasks.append(("leakage", corner, cell_name, None, os.path.join(base, "leakage"), netlist, loads))
            for pair, group in arcs_module.groups(arcs_module.cell_arcs(cell_name)).items():
                waiting[(corner["name"], cell_name, pair)] = set(group)
                for arc in group:
                    tasks.append(("probe", corner, cell_name, (arc, slews, core.probe_points()),
                                  os.path.join(base, arc.name, "probe"), netlist, loads))

    started = time.time()
    probes, rests, leakages, kept = {}, {}, {}, {}
    errors, costs = [], []
    transients = 0
    with ProcessPoolExecutor(args.workers) as pool:
        pending = {pool.submit(job, task) for task in tasks}
        while pending:
            finished, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in finished:
                task, result, cost, error = future.result()
                kind, corner, cell_name, payload, folder, netlist = task[:6]
                if error:
                    errors.append(error)
                    continue
                costs.append(cost)
                if kind == "leakage":
                    leakages[(corner["name"], cell_name)] = result
                    continue
                arc, _, points = payload
                transients += sum(len(labels) for _, _, labels in points)
                where = (corner["name"], cell_name, arc)
                if kind == "rest":
                    rests[where] = result
                    continue
                probes[where] = result
                pair = (corner["name"], cell_name, (arc.related, arc.pin))
                waiting[pair].discard(arc)
                if waiting[pair]:
                    continue
                group = arcs_module.groups(arcs_module.cell_arcs(cell_name))[pair[2]]
                try:
                    chosen = core.pick(group, {member: probes[(corner["name"], cell_name, member)] for member in group})
                except ValueError as error:
                    errors.append(f"{cell_name} {pair[2]}: {error}")
                    continue
                kept[pair] = chosen
                base = os.path.join(args.runs, corner["name"], cell_name)
                for member, labels in core.full_labels(chosen).items():
                    rest = ("rest", corner, cell_name, (member, slews, core.rest_points(slews, loads, labels)),
                            os.path.join(base, member.name, "rest"), netlist, loads)
                    pending.add(pool.submit(job, rest))
            print(f"characterisation: {transients} single-edge transients done, {time.time() - started:.0f} s",
                  flush=True)
    if errors:
        for error in errors:
            print(error, file=sys.stderr)
        return 1
    wall = time.time() - started
    arcs = sum(1 for task in tasks if task[0] == "probe")
    total = {key: sum(cost[key] for cost in costs) for key in ("processes", "iterations", "points", "work", "seconds")}
    per_arc = total["seconds"] / arcs
    full = sum(len(chosen) for by_direction in kept.values() for chosen in by_direction.values())
    print(f"characterisation: {transients} single-edge transients for {arcs} state arcs at {len(corners)} corners, "
          f"{full} single-edge full grids, in {wall:.0f} s with {args.workers} workers, "
          f"{per_arc:.1f} core-seconds an arc, {total['seconds']:.0f} core-seconds in all")
    print(f"characterisation cost: {total['processes']} processes, "
          f"{total['work'] / arcs:.4g} transistor-iterations and {total['points'] / arcs:.4g} time points an arc")
    print(projection(per_arc))

    # LIBERTY
    os.makedirs(args.out, exist_ok=True)
    for corner in corners:
        cells, record = {}, {}
        for cell_name in args.cells:
            leakage = leakages[(corner["name"], cell_name)]
            mine = {key[2]: value for key, value in probes.items() if key[:2] == (corner["name"], cell_name)}
            rest = {key[2]: value for key, value in rests.items() if key[:2] == (corner["name"], cell_name)}
            chosen = {key[2]: value for key, value in kept.items() if key[:2] == (corner["name"], cell_name)}
            try:
                cells[cell_name] = cell_data(cell_name, corner, leakage, mine, rest, chosen, slews, loads, args.lef)
            except (AbstractError, ValueError) as error:
                print(f"{cell_name}: {error}", file=sys.stderr)
                return 1
            record[cell_name] = kept_record(chosen)
        name = f"amble_carry_{corner['name']}"
        text = liberty.library(name, corner, cells, slews, loads,
                               f"{GENERATOR} from {args.netlists} with ngspice")
        path = os.path.join(args.out, name + ".lib")
        with open(path, "w") as handle:
            handle.write(text)
        with open(os.path.join(args.runs, corner["name"], "tables.json"), "w") as handle:
            json.dump({cell: [{key: value for key, value in entry.items() if key != "grid"} for entry in data["arcs"]]
                       for cell, data in cells.items()}, handle, indent=1)
        with open(os.path.join(args.runs, corner["name"], "kept.json"), "w") as handle:
            json.dump(record, handle, indent=1)
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
