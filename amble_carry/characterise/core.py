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
    cell = catalogue.cell(cell_name)
    states = input_states(cell)
    output = spice.run(folder, spice.leakage_deck(cell, corner, netlist, states))
    amps = spice.currents(output.text, len(states), folder)
    cost = spice.cost(output, len(states) * spice.devices(netlist), folder)
    return [(state, current * corner["vdd"] * 1e12) for state, current in zip(states, amps)], cost


def edges(arc, corner, values, key, load, window, folder):
    """Both edges of one load from the measures named KIND_LABEL_KEY, checked for settling."""
    vdd = corner["vdd"]
    rises_first = arc.sense == "positive_unate"
    point = {"window": window}
    for label in ("first", "second"):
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


def measure_names(keys):
    return [f"{kind}_{label}_{key}" for key in keys for label in ("first", "second")
            for kind in ("delay", "slew", "supply", "input", "end")]


def arc_points(arc, corner, netlist, slews, loads, folder, started=None, stretch=1):
    """Raw points of one arc at every slew and load, from one process of ngspice's shared library.

    Returns the points by slew (each a list by load of both edges) and the cost of the process.
    """
    cell = catalogue.cell(arc.cell)
    circuit, script, windows = spice.arc_deck(arc, cell, corner, netlist, slews, loads, stretch)
    output = spice.run_steered(folder, circuit, script, started=started)
    values = spice.measures(output.text, measure_names(windows), folder)
    results = [[edges(arc, corner, values, f"{slew_index}_{load_index}", load,
                      windows[f"{slew_index}_{load_index}"], folder)
                for load_index, load in enumerate(loads)]
               for slew_index in range(len(slews))]
    return results, spice.cost(output, spice.devices(netlist), folder)


def shared_points(arc, corner, netlist, slew, loads, folder, started=None):
    """Raw points of one arc at one slew by the first method (seven copies in one transient), and the
    cost of the process."""
    cell = catalogue.cell(arc.cell)
    deck, windows = spice.shared_deck(arc, cell, corner, netlist, slew, loads)
    output = spice.run(folder, deck, started=started)
    values = spice.measures(output.text, measure_names(windows), folder)
    points = [edges(arc, corner, values, index, load, windows[index], folder) for index, load in enumerate(loads)]
    return points, spice.cost(output, len(loads) * spice.devices(netlist), folder)


def leakage_after(arc, leakage_by_state, value):
    """Leakage (W) of the state that an edge of the arc's related pin to value leaves."""
    state = {**{pin: 0 for pin in catalogue.cell(arc.cell).inputs}, **dict(arc.side), arc.related: value}
    return leakage_by_state[tuple(sorted(state.items()))] * 1e-12


def tables(arc, corner, results, leakage_by_state, loads):
    """Liberty tables of one arc from its raw points, by slew (rows) and load (columns).

    results[slew index] holds the points by load. Energy is the supply charge times VDD, less the
    leakage of the new state over the point's window, less the load's C V^2 on an edge where the
    supply charges it.
    """
    vdd = corner["vdd"]
    tables = {name: [] for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                    "rise_power", "fall_power")}
    charges = {"rise": [], "fall": []}
    for by_load in results:
        rows = {name: [] for name in tables}
        for load, point in zip(loads, by_load):
            for label, value in (("first", 1), ("second", 0)):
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
    return tables, {direction: charges[direction][0] for direction in charges}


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


def combine(group, per_arc):
    """The arc without when: pointwise slowest timing, mean energy."""
    timing = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    combined = {name: arcs_module.slowest([per_arc[arc][name] for arc in group]) for name in timing}
    for name in ("rise_power", "fall_power"):
        tables = [per_arc[arc][name] for arc in group]
        combined[name] = [[sum(table[i][j] for table in tables) / len(tables) for j in range(len(tables[0][i]))]
                          for i in range(len(tables[0]))]
    return combined


def lef_area(path):
    width, height = read_size(path)
    return round(width * height, 4)
