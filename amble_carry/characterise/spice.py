import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass

from .. import tech

# The kit's grid, 50% delay and 20% to 80% slew thresholds
DELAY_THRESHOLD = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
START = 50e-12                  # first edge
MARGIN = 10e-12                 # keeps the settling probe inside the simulated time
SETTLE = 0.01                   # an output counts as settled within 1% of its rail

# Settling time per pF of load at each process corner. The window is checked after the run, so a
# short guess fails loudly instead of measuring an unsettled edge.
SETTLE_PER_PF = {"tt": 11e-9, "ss": 22e-9, "ff": 9e-9}
SETTLE_BASE = 0.8e-9

# The first method holds the step at 5 ps in every run of its shared deck: the output of the smallest
# load switches in about 25 ps even behind the slowest input ramp.
STEP_BASE = 5e-12

# The steered method sets the step through ngspice's shared library (characterise/steer.py). The
# output edge takes 5 ps plus 300 ps per pF, at most 30 ps. At 50 ps for 300 fF, energies moved by up
# to 0.45 fJ against the first method on the benchmark's arcs.
FINE_BASE = 5e-12
FINE_PER_PF = 300e-12
FINE_MAX = 30e-12
COARSE = 2e-9                   # limit where nothing moves; ngspice's truncation error steers below it
RAMP_STEPS = 20                 # the input ramp takes at least this many steps
LEAVE = 0.01                    # the output has left its rail once it is 1% of VDD away
GROW = 10                       # steps over the output's own 20% to 80% time once it has passed 80%
KICK = 1e-13                    # first step after each ramp start
NODE_STEP = 0.02                # no node of the cell moves by more than 2% of VDD in one step

# Inner nodes still switch in tens of ps when the load is large. The kit's PSP transistors add nothing
# to the truncation error, and the extracted wiring capacitors hold far less than the default charge
# tolerance (10 fC), so nothing shortens the step there, and a 50 ps step missed up to 10% of the
# internal energy. At 1e-19 C those capacitors hold the step short wherever an inner node moves.
TRAN_OPTIONS = "chgtol=1e-19"
TRAN_STEP = 10e-12              # print step of every transient, not its limit

EDGES = ("first", "second")     # the related input rising, then falling


class SpiceError(Exception):
    pass


@dataclass
class Output:
    text: str
    seconds: float           # CPU time of the ngspice process, user and system


def ramp_time(slew):
    """Full 0 to 100% time (s) of a straight ramp whose 20% to 80% time is slew (ns)."""
    return slew * 1e-9 / (SLEW_HIGH - SLEW_LOW)


def settle_time(load, process, depth=1):
    """Time (s) left after the ramp for a load (pF) to settle behind depth devices in series."""
    return depth * (SETTLE_BASE + SETTLE_PER_PF[process] * load)


def step_limit(load):
    """Largest time step (s) while the output of a load (pF) switches."""
    return min(FINE_BASE + FINE_PER_PF * load, FINE_MAX)


def window(slew, loads, process, depth=1):
    """Window (s) after each edge start: the ramp and the settling time of the largest load.

    Every load of a slew gets the same window, so that every energy entry takes in the same settling
    of inner nodes after its edge.
    """
    return ramp_time(slew) + settle_time(max(loads), process, depth)


def plan(slews, loads, process, stretch=1, depth=1):
    """Picks of every point, by (slew, load): the output's step limit, the ramp's and the window.

    stretch lengthens every window, to see what settles after it.
    """
    return {(slew, load): {"fine": step_limit(load), "ramp": max(FINE_BASE, ramp_time(slew) / RAMP_STEPS),
                           "window": stretch * window(slew, loads, process, depth)}
            for slew in slews for load in loads}


def stage_depth(netlist, pin):
    """Most devices in series between an output pin and the rail of their row, over both rows of the
    pin's stage in an extracted netlist: 1 for an inverter, 2 for a mirror stage at the pin.

    The settling time is calibrated on inverter outputs, and the tail of a stacked output is that
    many times longer.
    """
    rails = {"nmos": "VSS", "pmos": "VDD"}
    channels = {"nmos": [], "pmos": []}
    with open(netlist) as handle:
        for line in handle:
            match = DEVICE.match(line.strip())
            if match:
                words = line.split()
                channels[match.group(2).lower()].append((words[1], words[3]))
    if not any(channels.values()):
        raise SpiceError(f"{netlist}: no sg13 transistor")

    def longest(row, net, seen):
        best = 0
        for drain, source in channels[row]:
            if net in (drain, source):
                other = source if net == drain else drain
                if other == rails[row]:
                    best = max(best, 1)
                elif other not in seen and other not in rails.values():
                    deeper = longest(row, other, seen | {other})
                    if deeper:
                        best = max(best, deeper + 1)
        return best

    depth = max(longest(row, pin, {pin}) for row in rails)
    if depth == 0:
        raise SpiceError(f"{netlist}: no device path from {pin} to a rail")
    return depth


def spiceinit(folder):
    """The kit's .spiceinit, with one thread, because ngspice 45 starts two whatever OMP says."""
    source = tech.kit_path("libs.tech", "ngspice", ".spiceinit")
    with open(source) as handle:
        text = handle.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(text.rstrip("\n") + "\nset num_threads=1\n")


def header(title, corner, netlist):
    return [
        f"* {title}",
        f".lib cornerMOSlv.lib mos_{corner['process']}",
        f".include {os.path.abspath(netlist)}",
        f".temp {corner['temp']}",
        "vvss vss 0 0",
        f"vhigh high 0 {corner['vdd']}",
    ]


def copy_nodes(cell, index, inputs):
    """Nodes of copy index of the cell in port order: inputs as given, its own outputs and supply."""
    nodes = []
    for pin in cell.ports:
        if pin in cell.inputs:
            nodes.append(inputs[pin])
        elif pin in cell.outputs:
            nodes.append(f"{pin.lower()}{index}")
        else:
            nodes.append(f"vdd{index}" if pin == "VDD" else "vss")
    return nodes


def input_nodes(arc, cell, index):
    """Inputs of copy index: the related pin on its own ramp, side inputs held at their state."""
    side = dict(arc.side)
    inputs = {pin: "high" if side.get(pin, 0) else "vss" for pin in cell.inputs}
    inputs[arc.related] = f"in{index}"
    return inputs


def ramp_source(vdd, first, second, ramp):
    return f"0 0 {first:.6e} 0 {first + ramp:.6e} {vdd} {second:.6e} {vdd} {second + ramp:.6e} 0"


def edge_source(vdd, edges, ramp):
    """PWL of the input over the edges of one transient: a rise for "first", a fall for "second"."""
    level = 0.0 if edges[0][0] == "first" else vdd
    words = ["0", f"{level:.6g}"]
    for label, start, _ in edges:
        after = vdd if label == "first" else 0.0
        words += [f"{start:.6e}", f"{level:.6g}", f"{start + ramp:.6e}", f"{after:.6g}"]
        level = after
    return " ".join(words)


def edge_windows(span, labels=EDGES):
    """Edges of a transient whose window after each edge start is span (s), and its stop time.

    Each edge is (label, start, end). The next edge starts at the end of the one before.
    """
    edges, start = [], START
    for label in labels:
        edges.append((label, start, start + span))
        start += span
    return tuple(edges), start + MARGIN


def measure_lines(arc, vdd, index, key, edges, charges=True):
    """Delay, slew, supply and input charge, and end level of each edge of copy index.

    edges holds (label, start, end) of each edge (edge_windows). Measures are named
    KIND_LABEL_KEY. Without charges the supply and input charges are left to the caller.
    """
    out = f"v({arc.pin.lower()}{index})"
    out_rises_first = arc.sense == "positive_unate"
    lines = []
    for label, start, end in edges:
        in_edge = "rise" if label == "first" else "fall"
        rising = (in_edge == "rise") == out_rises_first
        out_edge = "rise" if rising else "fall"
        low, high = (SLEW_LOW, SLEW_HIGH) if rising else (SLEW_HIGH, SLEW_LOW)
        lines += [
            f"meas tran delay_{label}_{key} trig v(in{index}) val={vdd * DELAY_THRESHOLD} {in_edge}=1 "
            f"targ {out} val={vdd * DELAY_THRESHOLD} {out_edge}=1",
            f"meas tran slew_{label}_{key} trig {out} val={vdd * low} {out_edge}=1 "
            f"targ {out} val={vdd * high} {out_edge}=1",
        ]
        if charges:
            lines += [f"meas tran supply_{label}_{key} integ i(vdd{index}) from={start:.6e} to={end:.6e}",
                      f"meas tran input_{label}_{key} integ i(vin{index}) from={start:.6e} to={end:.6e}"]
        lines.append(f"meas tran end_{label}_{key} find {out} at={end - MARGIN:.6e}")
    return lines


def shared_deck(arc, cell, corner, netlist, slew, loads):
    """The first method: one transient of seven copies of the cell, one for each load, on one ramp up and down.

    Every copy takes the 5 ps step and the window of the largest load. The benchmark keeps it as the
    fine reference of the method that the characteriser uses.
    """
    vdd = corner["vdd"]
    ramp = ramp_time(slew)
    span = window(slew, loads, corner["process"], stage_depth(netlist, arc.pin))
    edges, stop = edge_windows(span)
    first, second = edges[0][1], edges[1][1]
    lines = header(f"{arc.cell} {arc.name} at slew {slew} ns", corner, netlist)
    for index, load in enumerate(loads):
        nodes = copy_nodes(cell, index, input_nodes(arc, cell, index))
        lines += [
            f"vdd{index} vdd{index} 0 {vdd}",
            f"vin{index} in{index} 0 pwl({ramp_source(vdd, first, second, ramp)})",
            f"x{index} {' '.join(nodes)} {arc.cell}",
            f"cload{index} {arc.pin.lower()}{index} 0 {load}p",
        ]
    lines.append(f".tran {TRAN_STEP:.3e} {stop:.6e} 0 {STEP_BASE:.3e}")
    lines += [".control", "run"]
    for index in range(len(loads)):
        lines += measure_lines(arc, vdd, index, index, edges)
    lines += ["rusage all", ".endc", ".end"]
    windows = {index: span for index in range(len(loads))}
    return "\n".join(lines) + "\n", windows


def inner_nodes(netlist, cell):
    """Nets of an extracted cell that are not its ports, as node names of instance x0."""
    nets = set()
    with open(netlist) as handle:
        for line in handle:
            if DEVICE.match(line.strip()):
                nets.update(line.split()[1:5])
    return [f"x0.{net.lower()}" for net in sorted(nets - set(cell.ports))]


def full_grid(slews, loads):
    """Every slew and load with both edges, as arc_deck takes its points."""
    return [(slew_index, load_index, EDGES) for slew_index in range(len(slews)) for load_index in range(len(loads))]


def steered_run(arc, vdd, out, watched, edges, ramp, load, fine, coarse, stop, ends):
    """Script lines of one transient of the edges given, its step steered by steer.py up to coarse."""
    rises_first = arc.sense == "positive_unate"
    # the output's level before each edge: low before a rising output
    initial = [0.0 if (label == "first") == rises_first else vdd for label, *_ in edges]
    rules = {"out": out, "nodes": watched, "vdd": vdd, "initial": initial,
             "starts": [start for _, start, _ in edges], "ramp": ramp, "fine": fine,
             "coarse": coarse, "base": FINE_BASE, "ramp_steps": RAMP_STEPS, "leave": LEAVE,
             "settled": SETTLE, "grow": GROW, "kick": KICK, "node_step": NODE_STEP, "ends": ends}
    return [f"alter @vin0[pwl] = [ {edge_source(vdd, edges, ramp)} ]",
            f"alter cload0 = {load * 1e-12:.6e}",
            "#steer " + json.dumps(rules),
            f"tran {TRAN_STEP:.3e} {stop:.6e} 0 {coarse:.3e}",
            "#release"]


def arc_circuit(arc, cell, corner, netlist, title):
    """One copy of the cell with its related input on vin0 and its output on cload0, its output node
    and the nodes that the step rules watch."""
    vdd = corner["vdd"]
    nodes = copy_nodes(cell, 0, input_nodes(arc, cell, 0))
    out = f"{arc.pin.lower()}0"
    circuit = header(title, corner, netlist)
    circuit += [
        f"vdd0 vdd0 0 {vdd}",
        f"vin0 in0 0 pwl({ramp_source(vdd, START, 2 * START, START / 2)})",
        f"x0 {' '.join(nodes)} {arc.cell}",
        f"cload0 {out} 0 1f",
        f".option {TRAN_OPTIONS}",
        ".end",
    ]
    return "\n".join(circuit) + "\n", out, inner_nodes(netlist, cell) + [out]


def arc_deck(arc, cell, corner, netlist, slews, loads, points=None, stretch=1):
    """Points of one arc in one ngspice process, one copy of the cell.

    points holds (slew index, load index, edges) of each transient, edges being ("first", "second")
    for the input rising and then falling, or one of them alone; the default is every slew and load
    with both edges. Returns the circuit, the script that steer.py follows and the window of every
    point by key. Each transient has its own load, ramp and step rules: the ramp source and the load
    capacitor are altered before each run, and its vectors are dropped once it is measured.
    """
    vdd = corner["vdd"]
    picks = plan(slews, loads, corner["process"], stretch, stage_depth(netlist, arc.pin))
    points = full_grid(slews, loads) if points is None else points
    circuit, out, watched = arc_circuit(arc, cell, corner, netlist, f"{arc.cell} {arc.name}, {len(points)} points")
    script = ["source deck.sp"]
    windows = {}
    for slew_index, load_index, labels in points:
        slew, load = slews[slew_index], loads[load_index]
        if not labels or any(label not in EDGES for label in labels):
            raise ValueError(f"{arc.name}: edges {labels} are not among {EDGES}")
        pick = picks[(slew, load)]
        edges, stop = edge_windows(pick["window"], labels)
        key = f"{slew_index}_{load_index}"
        windows[key] = pick["window"]
        script += steered_run(arc, vdd, out, watched, edges, ramp_time(slew), load, pick["fine"], COARSE, stop,
                              [end for _, _, end in edges])
        script += measure_lines(arc, vdd, 0, key, edges, charges=False)
        for label, start, end in edges:
            script += [f"#charge supply_{label}_{key} vdd0#branch {start:.9e} {end:.9e}",
                       f"#charge input_{label}_{key} vin0#branch {start:.9e} {end:.9e}"]
        script.append("destroy all")
    script.append("rusage all")
    return circuit, "\n".join(script) + "\n", windows


def leakage_deck(cell, corner, netlist, states):
    """One operating point with a copy of the cell for each input state.

    Each copy has its own supply and its own source for the inputs held high, so that the gate
    leakage drawn through the inputs counts too.
    """
    lines = header(f"{cell.name} leakage", corner, netlist)
    for index, state in enumerate(states):
        nodes = copy_nodes(cell, index, {pin: f"high{index}" if state[pin] else "vss" for pin in cell.inputs})
        lines += [f"vdd{index} vdd{index} 0 {corner['vdd']}", f"vhigh{index} high{index} 0 {corner['vdd']}",
                  f"x{index} {' '.join(nodes)} {cell.name}"]
    lines += [".control", "op"]
    lines += [f"print i(vdd{index}) i(vhigh{index})" for index in range(len(states))]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, deck, started=None):
    """Runs ngspice in its own folder. Any failure raises SpiceError.

    A run has no time-out, because ngspice 45 offers no limit on the count of time points or
    iterations of a transient (it answers option itl5 with "currently unsupported"). CI's own
    bound ends a hung run.
    """
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    with open(os.path.join(folder, "ngspice.out"), "w") as log:
        return finish(folder, ["ngspice", "-b", "deck.sp"], log, started)


STEER = os.path.join(os.path.dirname(os.path.abspath(__file__)), "steer.py")


def run_steered(folder, circuit, script, started=None):
    """Runs a script of steer.py in its own folder, one process. Any failure raises SpiceError."""
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    for name, text in (("deck.sp", circuit), ("script.txt", script)):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
    # the runner needs the standard library only, so the interpreter starts without site packages
    with open(os.path.join(folder, "steer.err"), "w") as log:
        return finish(folder, [sys.executable, "-S", STEER, "."], log, started, "ngspice.out")


def finish(folder, command, log, started, output=None):
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if started:
        started(process)
    process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    # one child at a time in this process, so the children's usage grew by this run alone
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log.flush()
    texts = [os.path.join(folder, name) for name in (output, os.path.basename(log.name)) if name]
    text = ""
    for path in texts:
        if os.path.isfile(path):
            with open(path) as handle:
                text += handle.read()
    if process.returncode != 0:
        last = [line for line in text.splitlines() if line.strip()][-1:] or ["no output"]
        program = "ngspice" if command[0] == "ngspice" else "steer.py"
        raise SpiceError(f"{folder}: {program} exited with {process.returncode} ({last[0].strip()})")
    for line in text.splitlines():
        if re.match(r"\s*(Error|ERROR)\b", line) or any(sign in line for sign in FAILURES):
            raise SpiceError(f"{folder}: {line.strip()}")
    return Output(text, seconds)


# lines of ngspice that fail a run although they do not begin with "Error"
FAILURES = ("could not find a valid modelname", "no such command available")


MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)")


def measures(text, names, where="ngspice output"):
    """Values of the named measures. A missing, failed or unreadable one raises SpiceError."""
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line.strip())
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise SpiceError(f"{where}: measure {name} is missing")
        try:
            value = float(found[name])
        except ValueError:
            raise SpiceError(f"{where}: measure {name} failed ({found[name]})") from None
        if math.isnan(value) or math.isinf(value):
            raise SpiceError(f"{where}: measure {name} is {value}")
        values[name] = value
    return values


# ngspice's rusage report, counted over every analysis of the process
COUNTS = {"iterations": "Total iterations", "points": "Transient timepoints"}
DEVICE = re.compile(r"^[xm]\S*\s.*\bsg13_(lv|hv)_(nmos|pmos)\b", re.I)


def counts(text, where="ngspice output"):
    """Newton iterations and transient time points from the last rusage report of a run."""
    found = {}
    for line in text.splitlines():
        for key, label in COUNTS.items():
            if line.strip().startswith(label + " ="):
                found[key] = line.strip()
    values = {}
    for key, label in COUNTS.items():
        if key not in found:
            raise SpiceError(f"{where}: no '{label}' in the rusage report")
        match = re.fullmatch(re.escape(label) + r"\s*=\s*(\d+)", found[key])
        if not match:
            raise SpiceError(f"{where}: cannot read {found[key]!r}")
        values[key] = int(match.group(1))
    return values


def devices(netlist):
    """Transistors in an extracted netlist."""
    with open(netlist) as handle:
        count = sum(1 for line in handle if DEVICE.match(line.strip()))
    if count == 0:
        raise SpiceError(f"{netlist}: no sg13 transistor")
    return count


def cost(output, transistors, where):
    """Work of one ngspice process: Newton iterations times the transistors each one evaluates."""
    found = counts(output.text, where)
    return {"processes": 1, "iterations": found["iterations"], "points": found["points"],
            "work": found["iterations"] * transistors, "point_work": found["points"] * transistors,
            "seconds": output.seconds}


def currents(text, count, where="ngspice output", supply_only=False):
    """Current delivered by the supply and by the high inputs of each copy of the leakage deck, or by
    the supply alone."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"i\((vdd|vhigh)(\d+)\)\s*=\s*(\S+)$", line.strip())
        if match:
            try:
                values[(match.group(1), int(match.group(2)))] = float(match.group(3))
            except ValueError:
                raise SpiceError(f"{where}: cannot read {line.strip()!r}") from None
    missing = [f"{source}{index}" for index in range(count) for source in ("vdd", "vhigh")
               if (source, index) not in values]
    if missing:
        raise SpiceError(f"{where}: no current for {', '.join(missing)}")
    if supply_only:
        return [-values[("vdd", index)] for index in range(count)]
    return [-(values[("vdd", index)] + values[("vhigh", index)]) for index in range(count)]
