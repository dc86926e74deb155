import argparse
import math
import multiprocessing
import os
import sys
import time

from . import arcs as arcs_module
from . import core, liberty, spice

# Fixed arcs of the benchmark (process, cell, arc). The slow one is the full adder's slowest arc.
ARCS = (
    ("ss", "amble_fa_1", "Y_S_X0_CI1"),
    ("ff", "amble_fa_1", "CI_CO_X0_Y1"),
    ("tt", "amble_inxa2_1", "X_S_Y0_CI0"),
)

# A table point of the steered method may differ from the first method's by 1% of the first method's
# value or by the absolute limit of its kind, whichever is larger. The energy limit is under a tenth of
# the smallest load's C V^2 (1.44 fJ at 1.2 V).
RELATIVE = 0.01
ABSOLUTE = {"cell": 1e-3, "transition": 1e-3, "power": 1e-4}     # ns, ns, pJ
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")
TABLES = TIMING + POWER

METHODS = ("shared", "steered")
STRETCH = 10            # windows of the settling study, in windows of the method
COUNTED = ("processes", "work", "point_work", "points", "seconds")

# The written table of a pin pair, from the full grids of its kept states only, may be below the
# pointwise slowest of every state's full grid by this share at most.
KEPT_GAP = 0.02


def table_kind(name):
    for kind in ABSOLUTE:
        if kind in name.split("_"):
            return kind
    raise ValueError(f"table {name} has no comparison limit")


def differences(reference, candidate, names=TABLES):
    """Points where candidate differs from reference by more than 1% and the absolute limit."""
    misses = []
    for name in names:
        if name not in reference or name not in candidate:
            raise ValueError(f"table {name} is missing")
        first, second = reference[name], candidate[name]
        if [len(row) for row in first] != [len(row) for row in second]:
            raise ValueError(f"table {name} has different shapes")
        limit = ABSOLUTE[table_kind(name)]
        for row, values in enumerate(first):
            for column, value in enumerate(values):
                other = second[row][column]
                gap = abs(other - value)
                if gap > RELATIVE * abs(value) and gap > limit:
                    misses.append((name, row, column, value, other))
    return misses


def largest_gap(reference, candidate, names):
    """Largest relative gap between two sets of tables, with its table and absolute size."""
    gaps = [(abs(other - value) / abs(value) if value else math.inf, abs(other - value), name)
            for name in names for first, second in zip(reference[name], candidate[name])
            for value, other in zip(first, second)]
    if not gaps:
        raise ValueError("no table point to compare")
    return max(gaps)


def find_arc(cell_name, name):
    for arc in arcs_module.cell_arcs(cell_name):
        if arc.name == name:
            return arc
    raise ValueError(f"{cell_name} has no arc {name}")


def job(task):
    method, corner, arc, slews, loads, netlist, folder = task[:7]
    try:
        if method == "leakage":
            leakage, cost = core.leakage(arc.cell, corner, netlist, folder)
            return task, leakage, cost, None
        if method == "shared":
            points, cost = core.shared_points(arc, corner, netlist, slews[0], loads, folder)
            return task, points, cost, None
        if method in ("probe", "rest"):
            results, cost = core.point_runs(arc, corner, netlist, slews, loads, task[7], folder)
            return task, results, cost, None
        stretch = STRETCH if method == "settling" else 1
        results, cost = core.arc_points(arc, corner, netlist, slews, loads, folder, stretch=stretch)
        return task, results, cost, None
    except (spice.SpiceError, OSError, ValueError) as error:
        return task, None, None, str(error)


def pair_of(arc):
    """Every state arc of the pin pair of one arc."""
    return arcs_module.groups(arcs_module.cell_arcs(arc.cell))[(arc.related, arc.pin)]


def every_state(group, corner, full, leakage, loads):
    """Tables of a pin pair from every state's full grid: the pointwise slowest timing of all of them."""
    kept = {direction: list(group) for direction in ("rise", "fall")}
    tables = {}
    for direction, chosen in kept.items():
        tables[direction] = []
        for arc in chosen:
            label = core.input_edge(arc, direction)
            tables[direction].append(core.tables(arc, corner, full[arc], leakage, loads, (label,))[0])
    return core.combine(tables)


def kept_gap(written, reference):
    """Largest share by which a written timing entry differs from the pointwise slowest of every state,
    with its table and indices."""
    gaps = [(abs(expected - found) / expected, name, row, column)
            for name in TIMING for row, (have, want) in enumerate(zip(written[name], reference[name]))
            for column, (found, expected) in enumerate(zip(have, want))]
    if not gaps:
        raise ValueError("no table point to compare")
    return max(gaps)


def run_pool(tasks, workers, found, totals, errors):
    with multiprocessing.Pool(workers) as pool:
        for task, result, cost, error in pool.imap_unordered(job, tasks):
            method, corner, arc, task_slews = task[:4]
            if error:
                errors.append(error)
                continue
            found[(method, corner["name"], arc, task_slews[0] if method == "shared" else None)] = result
            totals["all"]["seconds"] += cost["seconds"]
            if method in METHODS:
                for key in COUNTED:
                    totals[method][key] += cost[key]


def settling(arc, corner, leakage, loads, short, long):
    """Energy that each edge of one slew still draws after the window, by load (pJ).

    short and long are the points of one slew by the method, over its window and over STRETCH times it.
    """
    vdd = corner["vdd"]
    rows = []
    for load, brief, stretched in zip(loads, short, long):
        row = {}
        for label, value in (("first", 1), ("second", 0)):
            leak_watts = core.leakage_after(arc, leakage, value)
            extra = stretched["window"] - brief["window"]
            if extra <= 0:
                raise ValueError("the stretched window is not longer")
            charge = stretched[label]["supply_charge"] - brief[label]["supply_charge"]
            row[label] = (charge * vdd - leak_watts * extra) * 1e12
        rows.append(row)
    return rows


def ratio_line(label, totals, key):
    first, second = totals["shared"][key], totals["steered"][key]
    if second <= 0:
        raise ValueError(f"{label}: the second method counts {second}")
    return f"{label}: {first:.4g} against {second:.4g}, ratio {first / second:.2f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m amble_carry.characterise.bench")
    parser.add_argument("--runs", default="build/char-bench")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)

    slews, loads = liberty.kit_grid()
    by_process = {corner["process"]: corner for corner in core.corners()}

    # JOBS (both methods in one pool, so that they share the machine)
    # Every state of each arc's pin pair runs its probe and its whole grid, so that the written table
    # can be held to the pointwise slowest of them all. The named arc's whole grid is the steered method.
    tasks = []
    for process, cell_name, arc_name in ARCS:
        corner = by_process[process]
        arc = find_arc(cell_name, arc_name)
        netlist = os.path.join(args.netlists, cell_name + ".spice")
        if not os.path.isfile(netlist):
            print(f"{netlist}: no extracted netlist (run signoff extract)", file=sys.stderr)
            return 1
        base = os.path.join(args.runs, corner["name"], cell_name)
        tasks.append(("leakage", corner, arc, slews, loads, netlist, os.path.join(base, f"{arc.name}_leakage")))
        tasks.append(("settling", corner, arc, slews[:1], loads, netlist, os.path.join(base, arc.name, "settling")))
        for index, slew in enumerate(slews):
            tasks.append(("shared", corner, arc, [slew], loads, netlist,
                          os.path.join(base, arc.name, "shared", f"slew{index}")))
        for member in pair_of(arc):
            method = "steered" if member == arc else "full"
            tasks.append((method, corner, member, slews, loads, netlist, os.path.join(base, member.name, method)))
            tasks.append(("probe", corner, member, slews, loads, netlist, os.path.join(base, member.name, "probe"),
                          core.probe_points()))

    started = time.time()
    found, errors = {}, []
    totals = {method: {key: 0 for key in COUNTED} for method in METHODS + ("all",)}
    run_pool(tasks, args.workers, found, totals, errors)
    if errors:
        for error in errors:
            print(error, file=sys.stderr)
        return 1

    # REST OF THE GRID FOR THE KEPT STATES
    kept, rests = {}, []
    for process, cell_name, arc_name in ARCS:
        corner = by_process[process]
        arc = find_arc(cell_name, arc_name)
        group = pair_of(arc)
        kept[arc] = core.pick(group, {member: found[("probe", corner["name"], member, None)] for member in group})
        base = os.path.join(args.runs, corner["name"], cell_name)
        for member, labels in core.full_labels(kept[arc]).items():
            rests.append(("rest", corner, member, slews, loads, os.path.join(args.netlists, cell_name + ".spice"),
                          os.path.join(base, member.name, "rest"), core.rest_points(slews, loads, labels)))
    run_pool(rests, args.workers, found, totals, errors)
    if errors:
        for error in errors:
            print(error, file=sys.stderr)
        return 1

    # TABLES
    status = 0
    for process, cell_name, arc_name in ARCS:
        corner = by_process[process]
        arc = find_arc(cell_name, arc_name)
        leakage = core.supply_leakage(found[("leakage", corner["name"], arc, None)])
        reference, _ = core.tables(arc, corner, [found[("shared", corner["name"], arc, slew)] for slew in slews],
                                   leakage, loads)
        steered = found[("steered", corner["name"], arc, None)]
        candidate, _ = core.tables(arc, corner, steered, leakage, loads)
        misses = differences(reference, candidate)
        label = f"char-bench: {corner['name']} {cell_name} {arc_name}"
        timing = largest_gap(reference, candidate, TIMING)
        energy = largest_gap(reference, candidate, POWER)
        print(f"{label}: {len(misses)} of {len(TABLES) * len(slews) * len(loads)} points past 1% and the "
              f"absolute limit; largest gaps {100 * timing[0]:.2f}% ({timing[1] * 1e3:.2f} ps) in {timing[2]}, "
              f"{100 * energy[0]:.2f}% ({energy[1] * 1e3:.3f} fJ) in {energy[2]}")
        for name, row, column, value, other in misses:
            print(f"char-bench: miss {cell_name} {arc_name} {name}[{row}][{column}]: {value:.6g} against {other:.6g}")
            status = 1
        group = pair_of(arc)
        full = {member: found[("steered" if member == arc else "full", corner["name"], member, None)] for member in group}
        reference = every_state(group, corner, full, leakage, loads)
        written = core.pin_pair_tables(kept[arc], {member: found[("probe", corner["name"], member, None)]
                                                   for member in group},
                                       {member: found[("rest", corner["name"], member, None)]
                                        for member in core.full_labels(kept[arc])}, corner, leakage, slews, loads)
        gap, name, row, column = kept_gap(written, reference)
        kept_count = sum(len(chosen) for chosen in kept[arc].values())
        print(f"{label}: {kept_count} of {2 * len(group)} single-edge grids kept; the written table is within "
              f"{100 * gap:.2f}% of the pointwise slowest of every state ({name}[{row}][{column}])")
        if gap > KEPT_GAP:
            print(f"char-bench: miss {cell_name} {arc.related} to {arc.pin}: the written {name}[{row}][{column}] is "
                  f"{100 * gap:.2f}% off the slowest state, past {100 * KEPT_GAP:.0f}%")
            status = 1
        after = settling(arc, corner, leakage, loads, steered[0], found[("settling", corner["name"], arc, None)][0])
        worst = max((abs(row[label]), row[label], label, load) for row, load in zip(after, loads)
                    for label in ("first", "second"))
        print(f"{label}: after the window of slew {slews[0]} ns, an edge still draws up to {worst[1] * 1e3:.3f} fJ "
              f"over {STRETCH - 1} more windows ({worst[2]} edge, {worst[3]} pF)")

    # COST
    count = len(ARCS)
    for method in METHODS:
        total = totals[method]
        print(f"char-bench: {method}: {total['processes']} processes, {total['work'] / count:.4g} "
              f"transistor-iterations, {total['points'] / count:.4g} time points and "
              f"{total['seconds'] / count:.1f} core-seconds an arc")
    try:
        for label, key in (("transistor-iterations", "work"), ("time points weighted by transistors", "point_work"),
                           ("core-seconds", "seconds"), ("processes", "processes")):
            print("char-bench: " + ratio_line(label, totals, key))
    except ValueError as error:
        print(f"char-bench: {error}", file=sys.stderr)
        return 1
    print(f"char-bench: {len(tasks) + len(rests)} runs in {time.time() - started:.0f} s with {args.workers} workers, "
          f"{totals['all']['seconds']:.0f} core-seconds")
    return status


if __name__ == "__main__":
    sys.exit(main())
