"""Stimulus and readings shared by the swing, compare and carry-path benches.

A bench drives every input of a cell from the kit's sg13g2_buf_1 through a walk of input states,
2 ns a state, and reads its waveforms from an ngspice wrdata file.
"""
import itertools
import os

from . import tech

STEP = 2e-9             # s a state
EDGE = 20e-12           # s, ramp of the ideal sources in front of the buffers
SETTLED = 1e-12         # s before the next change at which a state is read
LOAD = "2f"


class StimulusError(ValueError):
    pass


# THE WALK OF STATES
def pairs_sequence(count):
    """States (indices 0 .. count-1) in which every ordered pair (a, b) follows once: a de Bruijn
    sequence of order 2, opened at state 0 and closed by repeating it, count * count + 1 long."""
    if count < 1:
        raise StimulusError("a sequence needs at least one state")
    order, found = 2, []
    word = [0] * (order + 1)

    def walk(t, p):
        if t > order:
            if order % p == 0:
                found.extend(word[1:p + 1])
        else:
            word[t] = word[t - p]
            walk(t + 1, p)
            for symbol in range(word[t - p] + 1, count):
                word[t] = symbol
                walk(t + 1, t)

    walk(1, 1)
    return found + found[:1]


def input_states(cell):
    """Input values of each state, in the order of the cell's inputs (the last input fastest)."""
    return [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]


def cell_sequence(cell):
    """The states of the cell and the walk through them."""
    states = input_states(cell)
    return states, pairs_sequence(len(states))


def changes(order):
    """Indices k of the walk at which the state changes, from state order[k - 1] to order[k].

    The walk also holds each state followed by itself, which moves no input.
    """
    return [index for index in range(1, len(order)) if order[index] != order[index - 1]]


def end_time(order):
    return len(order) * STEP


# SOURCES
def pwl_source(source, states, order, pin, reference="0"):
    """A PWL source that walks the states of order on one input, 2 ns a state, 20 ps an edge.

    reference is its negative node, which a bench may raise to VDD to hold every input high.
    """
    points = []
    for index, state in enumerate(order):
        level = "{vdd}" if states[state][pin] else "0"
        points.append(f"{index * STEP + EDGE if index else 0:.6g} {level}")
        if index + 1 < len(order):
            points.append(f"{(index + 1) * STEP:.6g} {level}")
    return f"v{source} {source} {reference} pwl(" + " ".join(points) + ")"


def transient(stop, cap, options=""):
    """The deck lines of one transient to stop (s) with a step of at most cap (s).

    The print step (10 ps) only sets the default cap, and wrdata writes every computed point.
    """
    lines = [f".option {options}"] if options else []
    return lines + [f".tran 10p {stop:.6g} 0 {cap:.6g}"]


# READING THE SAMPLES
def _rows(path, columns, what):
    """Rows of numbers of a wrdata file whose lines each hold columns pairs of scale and value."""
    if not os.path.isfile(path):
        raise StimulusError(f"{path}: no {what} (the deck's wrdata did not run)")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * columns:
                raise StimulusError(f"{path}:{number}: {len(words)} numbers, not {2 * columns}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise StimulusError(f"{path}:{number}: cannot read {line.strip()!r}") from None
    return rows


def read_samples(path, columns, stop=None):
    """Time and value of each probed signal from a wrdata file: a list of (times, values) in order.

    With stop (s), the samples must reach it, so that a run cut short is not read as a whole one.
    """
    rows = _rows(path, columns, "samples")
    if len(rows) < 2:
        raise StimulusError(f"{path}: {len(rows)} time points")
    waves = []
    for column in range(columns):
        times = [row[2 * column] for row in rows]
        values = [row[2 * column + 1] for row in rows]
        if any(later < earlier for earlier, later in zip(times, times[1:])):
            raise StimulusError(f"{path}: times of column {column} go back")
        waves.append((times, values))
    if stop is not None and rows[-1][0] < stop * (1 - 1e-9):
        raise StimulusError(f"{path}: samples end at {rows[-1][0]:.6g} s, before the walk ends at {stop:.6g} s")
    return waves


def read_point(path, names):
    """{name: value} of one operating point that wrdata wrote, the names in the order written."""
    rows = _rows(path, len(names), "values")
    if len(rows) != 1:
        raise StimulusError(f"{path}: {len(rows)} rows, not the one of an operating point")
    return {name: rows[0][2 * index + 1] for index, name in enumerate(names)}


def value_at(times, values, moment):
    """Linear interpolation of a waveform at a moment inside it."""
    if not times[0] <= moment <= times[-1]:
        raise StimulusError(f"{moment:.4g} s lies outside the waveform ({times[0]:.4g} to {times[-1]:.4g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= moment:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    share = (moment - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def crossings(times, values, level, start, stop):
    """Moments in [start, stop) at which a waveform crosses level, by linear interpolation."""
    found = []
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 < start or t0 >= stop:
            continue
        v0, v1 = values[index - 1], values[index]
        if (v0 - level) * (v1 - level) < 0 or (v1 == level and v0 != level):
            moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if start <= moment < stop:
                found.append(moment)
    return found


def charge(times, currents, start=None, stop=None):
    """Charge that a supply source delivers (ngspice's source current is negative when it delivers)
    between start and stop, the current taken as linear between samples."""
    total = 0.0
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if start is not None and t1 <= start or stop is not None and t0 >= stop:
            continue
        low = t0 if start is None else max(t0, start)
        high = t1 if stop is None else min(t1, stop)
        total -= 0.5 * (inside(t0, t1, currents[index - 1], currents[index], low)
                        + inside(t0, t1, currents[index - 1], currents[index], high)) * (high - low)
    return total


def inside(t0, t1, first, second, moment):
    """The value at a moment of the interval from (t0, first) to (t1, second), exact at either end."""
    if moment == t0:
        return first
    if moment == t1:
        return second
    return first + (moment - t0) / (t1 - t0) * (second - first)


# FAMILY DECKS
def write_decks(pattern, build, families, family=None, out=None):
    """Writes the deck of every family, or of the one named, by build(family), and returns the paths."""
    if out and not family:
        raise StimulusError("--out names the deck of one --family")
    paths = []
    for name in [family] if family else families:
        path = out or pattern.format(family=name)
        with open(path, "w") as handle:
            handle.write(build(name))
        paths.append(path)
    return paths


def post_run(family):
    """The run folder and supply of a post step, which reads the runs of one family."""
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise StimulusError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    if not family:
        raise StimulusError("post reads the runs of one --family")
    return folder, float(vdd)


# THE KIT'S CELLS
def kit_ports(path=None):
    """Port order of every subcircuit of a netlist: by default the kit's CDL, which signoff extract
    keeps. .SUBCKT is read in either case, as the kit's SPICE library writes it in lower case."""
    path = path or tech.kit_path("libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl")
    ports = {}
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if words and words[0].upper() == ".SUBCKT" and len(words) > 1:
                    ports[words[1]] = words[2:]
    except OSError as error:
        raise StimulusError(f"{path}: {error.strerror}") from None
    if not ports:
        raise StimulusError(f"{path}: no .SUBCKT")
    return ports
