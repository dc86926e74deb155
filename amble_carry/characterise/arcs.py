import itertools
import math
from dataclasses import dataclass

from .. import catalogue


@dataclass(frozen=True)
class Arc:
    """One input to one output in one side state of the other inputs in the output's cone."""
    cell: str
    related: str             # input pin
    pin: str                 # output pin
    side: tuple              # ((pin, value), ...) of the other inputs in the cone
    sense: str               # positive_unate or negative_unate

    @property
    def when(self):
        return "&".join(pin if value else "!" + pin for pin, value in self.side)

    @property
    def name(self):
        state = "_".join(f"{pin}{value}" for pin, value in self.side) or "any"
        return f"{self.related}_{self.pin}_{state}"


def cone(cell, output):
    """Inputs whose value can change the output."""
    support = []
    for pin in cell.inputs:
        for vector in itertools.product((0, 1), repeat=len(cell.inputs)):
            values = dict(zip(cell.inputs, vector))
            low = catalogue.evaluate(cell, {**values, pin: 0})[output]
            high = catalogue.evaluate(cell, {**values, pin: 1})[output]
            if low != high:
                support.append(pin)
                break
    return support


def cell_arcs(name):
    """Every sensitising arc of a cell, in catalogue pin order."""
    cell = catalogue.cell(name)
    arcs = []
    for output in cell.outputs:
        inputs = cone(cell, output)
        for related in inputs:
            others = [pin for pin in inputs if pin != related]
            for vector in itertools.product((0, 1), repeat=len(others)):
                side = tuple(zip(others, vector))
                rest = {pin: 0 for pin in cell.inputs}
                rest.update(dict(side))
                low = catalogue.evaluate(cell, {**rest, related: 0})[output]
                high = catalogue.evaluate(cell, {**rest, related: 1})[output]
                if low == high:
                    continue
                sense = "positive_unate" if high else "negative_unate"
                arcs.append(Arc(name, related, output, side, sense))
    return arcs


def combined_sense(arcs):
    senses = {arc.sense for arc in arcs}
    if not senses:
        raise ValueError("no arc to combine")
    return senses.pop() if len(senses) == 1 else "non_unate"


def slowest(tables):
    """Pointwise greatest of equal-shaped tables (lists of rows)."""
    if not tables:
        raise ValueError("no table to take the slowest of")
    shape = [len(row) for row in tables[0]]
    for table in tables[1:]:
        if [len(row) for row in table] != shape:
            raise ValueError("tables of different shapes")
    return [[max(table[i][j] for table in tables) for j in range(len(tables[0][i]))]
            for i in range(len(tables[0]))]


# PICK OF THE FULL GRIDS
SUBGRID = (0, 3, 6)     # slew and load indices of the probe, first, fourth and seventh of the kit's
MARGIN = 0.05           # a state within this share of the slowest delay at some probe point runs the full grid


def kept_states(delays, slews=None, margin=MARGIN):
    """States of one pin pair and output edge that run the full grid, in the order given.

    delays and slews map each state to its delay and output slew tables on the probe's grid. A state
    is kept where its delay is the slowest, or within margin of the slowest, at any point, or where its
    slew is the slowest at any point.
    """
    if not delays:
        raise ValueError("no state to pick from")
    tables = [(delays, margin)] + ([(slews, 0.0)] if slews is not None else [])
    for found, _ in tables:
        if set(found) != set(delays):
            raise ValueError("delay and slew tables of different states")
        shapes = {tuple(len(row) for row in table) for table in found.values()}
        if len(shapes) != 1 or shapes != {tuple(len(row) for row in next(iter(delays.values())))} or \
                not next(iter(shapes)):
            raise ValueError("probe tables of different shapes")
        for state, table in found.items():
            for row in table:
                for value in row:
                    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                        raise ValueError(f"state {state or 'any'}: probe figure {value!r} is not a positive number")
    kept = set()
    rows = next(iter(delays.values()))
    for found, share in tables:
        for i, row in enumerate(rows):
            for j in range(len(row)):
                top = max(table[i][j] for table in found.values())
                kept.update(state for state, table in found.items() if table[i][j] >= (1 - share) * top)
    return [state for state in delays if state in kept]


def groups(arcs):
    """Arcs by (related, output), in first-seen order."""
    grouped = {}
    for arc in arcs:
        grouped.setdefault((arc.related, arc.pin), []).append(arc)
    return grouped
