import os
import tomllib

from .. import catalogue
from ..abstract import read_size
from ..stimulus import input_states
from . import arcs as arcs_module
from . import spice

LIMITS = os.path.join("signoff", "amble.limits.toml")
CORNER_ORDER = ("ss", "ff", "tt")         # the block flow needs the slow and fast corners first


def corners(path=LIMITS):
    """The locked corners, slow and fast first."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = table.get("corner", [])
    for corner in found:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise ValueError(f"{path}: corner {corner.get('name', '?')} has no {key}")
    if not found:
        raise ValueError(f"{path}: no [[corner]]")
    return sorted(found, key=lambda corner: CORNER_ORDER.index(corner["process"]))


def leakage(cell_name, corner, netlist, folder):
    """Leakage of every input state: (state, pW in all, pW from the supply), and the cost of the run.

    The whole figure, with the gate current drawn through the inputs held high, goes into Liberty. The
    supply's share is what an energy entry takes off, because its charge is the supply's alone.
    """
    cell = catalogue.cell(cell_name)
    states = input_states(cell)
    output = spice.run(folder, spice.leakage_deck(cell, corner, netlist, states))
    amps = spice.currents(output.text, len(states), folder)
    supply = spice.currents(output.text, len(states), folder, supply_only=True)
    cost = spice.cost(output, len(states) * spice.devices(netlist), folder)
    return [(state, total * corner["vdd"] * 1e12, own * corner["vdd"] * 1e12)
            for state, total, own in zip(states, amps, supply)], cost


def supply_leakage(leakage):
    """{state key: pW} of the supply's share of each state's leakage, as tables takes it."""
    return {tuple(sorted(state.items())): supply for state, _, supply in leakage}


def edges(arc, corner, values, key, load, window, folder, labels=spice.EDGES):
    """The edges of one load from the measures named KIND_LABEL_KEY, checked for settling."""
    vdd = corner["vdd"]
    rises_first = arc.sense == "positive_unate"
    point = {"window": window}
    for label in labels:
        rising = (label == "first") == rises_first
        end = values[f"end_{label}_{key}"]
        settled = end >= vdd * (1 - spice.SETTLE) if rising else end <= vdd * spice.SETTLE
        if not settled:
            raise spice.SpiceError(f"{folder}: output at {end:.3f} V has not settled at the end of the "
                                   f"{label} window (load {load} pF)")
        delay = values[f"delay_{label}_{key}"]
        slew_value = values[f"slew_{label}_{key}"]
        if delay <= 0 or slew_value <= 0:
            raise spice.SpiceError(f"{folder}: {label} edge of load {load} pF gives a delay of {delay} "
                                   f"and a slew of {slew_value}")
        point[label] = {
            "output": "rise" if rising else "fall",
            "delay": delay * 1e9,
            "slew": slew_value * 1e9,
            "supply_charge": -values[f"supply_{label}_{key}"],
            "input_charge": abs(values[f"input_{label}_{key}"]),
        }
    return point


def measure_names(labels_by_key):
    return [f"{kind}_{label}_{key}" for key, labels in labels_by_key.items() for label in labels
            for kind in ("delay", "slew", "supply", "input", "end")]


def point_runs(arc, corner, netlist, slews, loads, points, folder, started=None, stretch=1):
    """Raw points of one arc from one process of ngspice's shared library, by (slew index, load index).

    points holds (slew index, load index, edges) as spice.arc_deck takes them. Returns the points and
    the cost of the process.
    """
    cell = catalogue.cell(arc.cell)
    circuit, script, windows = spice.arc_deck(arc, cell, corner, netlist, slews, loads, points, stretch)
    output = spice.run_steered(folder, circuit, script, started=started)
    labels = {f"{slew_index}_{load_index}": edges_of for slew_index, load_index, edges_of in points}
    values = spice.measures(output.text, measure_names(labels), folder)
    results = {(slew_index, load_index): edges(arc, corner, values, f"{slew_index}_{load_index}", loads[load_index],
                                               windows[f"{slew_index}_{load_index}"], folder, edges_of)
               for slew_index, load_index, edges_of in points}
    return results, spice.cost(output, spice.devices(netlist), folder)


def arc_points(arc, corner, netlist, slews, loads, folder, started=None, stretch=1):
    """Raw points of one arc at every slew and load, both edges, by slew (each a list by load), and the
    cost of the process."""
    found, cost = point_runs(arc, corner, netlist, slews, loads, spice.full_grid(slews, loads), folder, started,
                             stretch)
    return grid_of(found, len(slews), len(loads)), cost


def grid_of(found, rows, columns):
    """Points by (slew index, load index) as a list by slew of lists by load. A missing one fails."""
    missing = [(row, column) for row in range(rows) for column in range(columns) if (row, column) not in found]
    if missing:
        raise ValueError(f"no point at slew and load indices {missing[0]}")
    return [[found[(row, column)] for column in range(columns)] for row in range(rows)]


# PROBE AND FULL GRIDS
def sub_grid(slews, loads):
    """The probe's slews and loads: the first, fourth and seventh of the kit's."""
    return [slews[index] for index in arcs_module.SUBGRID], [loads[index] for index in arcs_module.SUBGRID]


def probe_points():
    return [(slew_index, load_index, spice.EDGES) for slew_index in arcs_module.SUBGRID
            for load_index in arcs_module.SUBGRID]


def input_edge(arc, direction):
    """The label of the input edge ("first" rising, "second" falling) that makes the output edge."""
    return "first" if (direction == "rise") == (arc.sense == "positive_unate") else "second"


def rest_points(slews, loads, labels):
    """The points of a full grid that the probe has not run, with the given input edges."""
    probed = set(arcs_module.SUBGRID)
    return [(slew_index, load_index, tuple(labels)) for slew_index in range(len(slews))
            for load_index in range(len(loads)) if not (slew_index in probed and load_index in probed)]


def probe_grid(found):
    """The probe's points as a 3 by 3 list, by slew and load of the sub-grid."""
    return [[found[(row, column)] for column in arcs_module.SUBGRID] for row in arcs_module.SUBGRID]


def full_grid_points(probe, rest, label, rows, columns):
    """The 7 by 7 points of one input edge, from the probe and the rest of the grid."""
    merged = {}
    for key, point in list(probe.items()) + list(rest.items()):
        if label in point:
            merged[key] = {"window": point["window"], label: point[label]}
    return grid_of(merged, rows, columns)


def shared_points(arc, corner, netlist, slew, loads, folder, started=None):
    """Raw points of one arc at one slew by the first method (seven copies in one transient), and the
    cost of the process."""
    cell = catalogue.cell(arc.cell)
    deck, windows = spice.shared_deck(arc, cell, corner, netlist, slew, loads)
    output = spice.run(folder, deck, started=started)
    values = spice.measures(output.text, measure_names({index: spice.EDGES for index in windows}), folder)
    points = [edges(arc, corner, values, index, load, windows[index], folder) for index, load in enumerate(loads)]
    return points, spice.cost(output, len(loads) * spice.devices(netlist), folder)


def leakage_after(arc, leakage_by_state, value):
    """Leakage (W) of the state that an edge of the arc's related pin to value leaves, from pW by state."""
    state = {**{pin: 0 for pin in catalogue.cell(arc.cell).inputs}, **dict(arc.side), arc.related: value}
    return leakage_by_state[tuple(sorted(state.items()))] * 1e-12


def probe_tables(arc, corner, probe, by_state, slews, loads):
    """The when arc's tables and input charges of one state, on the probe's sub-grid."""
    _, sub_loads = sub_grid(slews, loads)
    return tables(arc, corner, probe_grid(probe), by_state, sub_loads)


def pick(group, probes):
    """{"rise": [arc, ...], "fall": [...]}: the states of one pin pair that run the full grid for each
    output edge, by their delays and slews on the probe's sub-grid."""
    kept = {}
    for direction in ("rise", "fall"):
        delays, slews = {}, {}
        for arc in group:
            label = input_edge(arc, direction)
            rows = probe_grid(probes[arc])
            delays[arc] = [[point[label]["delay"] for point in row] for row in rows]
            slews[arc] = [[point[label]["slew"] for point in row] for row in rows]
        kept[direction] = arcs_module.kept_states(delays, slews)
    return kept


def full_labels(kept):
    """{arc: input edges} that the full grids of the kept states need."""
    labels = {}
    for direction, chosen in kept.items():
        for arc in chosen:
            labels.setdefault(arc, set()).add(input_edge(arc, direction))
    return {arc: tuple(label for label in spice.EDGES if label in found) for arc, found in labels.items()}


def tables(arc, corner, results, leakage_by_state, loads, labels=spice.EDGES):
    """Liberty tables of one arc from its raw points, by slew (rows) and load (columns).

    results[slew index] holds the points by load. labels names the input edges taken ("first"
    rising, "second" falling), and the tables of the output edges that they make are returned.
    Energy is the supply charge times VDD, less the new state's leakage (leakage_by_state, the
    supply's share) over the point's window, less the load's C V^2 on an edge where the supply charges
    it.
    """
    vdd = corner["vdd"]
    directions = {"rise" if (label == "first") == (arc.sense == "positive_unate") else "fall" for label in labels}
    names = [name for direction in sorted(directions)
             for name in (f"cell_{direction}", f"{direction}_transition", f"{direction}_power")]
    tables = {name: [] for name in names}
    charges = {"rise": [], "fall": []}
    for by_load in results:
        rows = {name: [] for name in tables}
        for load, point in zip(loads, by_load):
            for label, value in (("first", 1), ("second", 0)):
                if label not in labels:
                    continue
                edge = point[label]
                energy = edge["supply_charge"] * vdd - leakage_after(arc, leakage_by_state, value) * point["window"]
                if edge["output"] == "rise":
                    energy -= load * 1e-12 * vdd * vdd
                direction = edge["output"]
                rows[f"cell_{direction}"].append(edge["delay"])
                rows[f"{direction}_transition"].append(edge["slew"])
                rows[f"{direction}_power"].append(energy * 1e12)
                charges["rise" if label == "first" else "fall"].append(edge["input_charge"] / vdd * 1e12)
        for name in tables:
            tables[name].append(rows[name])
    return tables, {direction: values[0] for direction, values in charges.items() if values}


def pin_capacitance(charges):
    """Mean and range of a pin's capacitance over its arcs, for each input edge (pF)."""
    result = {}
    for direction in ("rise", "fall"):
        values = charges[direction]
        if not values:
            raise ValueError(f"no {direction} capacitance to take")
        result[direction] = sum(values) / len(values)
        result[f"{direction}_range"] = (min(values), max(values))
    return result


def combine(kept):
    """The arc without when from the full tables of the kept states of each output edge.

    kept maps "rise" and "fall" to the tables of the states kept for that edge. Delay and slew are
    their pointwise slowest, internal power their mean.
    """
    combined = {}
    for direction in ("rise", "fall"):
        group = kept.get(direction)
        if not group:
            raise ValueError(f"no state kept for the output's {direction}")
        for name in (f"cell_{direction}", f"{direction}_transition"):
            combined[name] = arcs_module.slowest([table[name] for table in group])
        power = [table[f"{direction}_power"] for table in group]
        combined[f"{direction}_power"] = [[sum(table[i][j] for table in power) / len(power)
                                           for j in range(len(power[0][i]))] for i in range(len(power[0]))]
    return combined


def pin_pair_tables(kept, probes, rests, corner, leakage_by_state, slews, loads):
    """Tables of the arc without when of one pin pair, from the full grids of its kept states.

    kept maps each output edge to its kept state arcs, and probes and rests hold each state's raw
    points on the sub-grid and on the rest of the full grid.
    """
    full = {}
    for direction, chosen in kept.items():
        full[direction] = []
        for arc in chosen:
            if arc not in rests:
                raise ValueError(f"no full grid of {arc.cell} {arc.name}")
            label = input_edge(arc, direction)
            grid = full_grid_points(probes[arc], rests[arc], label, len(slews), len(loads))
            full[direction].append(tables(arc, corner, grid, leakage_by_state, loads, (label,))[0])
    return combine(full)


def lef_area(path):
    width, height = read_size(path)
    return round(width * height, 4)
