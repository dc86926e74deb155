import math
import os
import re
import resource
import shutil
import subprocess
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

# The output of the smallest load switches in about 25 ps even behind the slowest input ramp, so the
# first method holds the step at 5 ps in every run. A step tied to the input ramp gave output slews up
# to twice too long. The second method gives each load its own limit, which grows with the load's
# slower output edge up to 15 ps. At 20 ps the relaid amble_inxa2_1 (15 sites) was 0.10 fJ off in its
# X to S rise energy at the large loads against the first method (make char-bench).
STEP_BASE = 5e-12
STEP_PER_PF = 150e-12
STEP_MAX = 15e-12

# Inner nodes still switch in tens of ps when the load is large. The kit's PSP transistors add nothing
# to the truncation error, and the extracted wiring capacitors hold far less than the default charge
# tolerance (10 fC), so nothing shortens the step there, and a 50 ps step missed up to 10% of the
# internal energy. At 1e-19 C those capacitors hold the step short wherever an inner node moves.
TRAN_OPTIONS = "chgtol=1e-19"
TRAN_STEP = 10e-12              # print step of every transient, not its limit


class SpiceError(Exception):
    pass


@dataclass
class Output:
    text: str
    seconds: float           # CPU time of the ngspice process, user and system


def ramp_time(slew):
    """Full 0 to 100% time (s) of a straight ramp whose 20% to 80% time is slew (ns)."""
    return slew * 1e-9 / (SLEW_HIGH - SLEW_LOW)


def settle_time(load, process):
    """Time (s) left after the ramp for a load (pF) to settle."""
    return SETTLE_BASE + SETTLE_PER_PF[process] * load


def step_limit(load):
    """Largest time step (s) of a transient whose output drives a load (pF)."""
    return min(STEP_BASE + STEP_PER_PF * load, STEP_MAX)


def plan(loads, process):
    """Step limit and settling time of each load's own transient, by load."""
    return {load: (step_limit(load), settle_time(load, process)) for load in loads}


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


def edge_windows(span):
    """First and second edge windows of a transient whose window after each edge start is span (s),
    and its stop time."""
    first, second = START, START + span
    return (("first", first, first + span), ("second", second, second + span)), second + span + MARGIN


def measure_lines(arc, vdd, index, key, edges):
    """Delay, slew, supply and input charge, and end level of both edges of copy index.

    edges holds (label, start, end) of the first and second window. Measures are named KIND_LABEL_KEY.
    """
    out = f"v({arc.pin.lower()}{index})"
    out_rises_first = arc.sense == "positive_unate"
    lines = []
    for (label, start, end), in_edge in zip(edges, ("rise", "fall")):
        rising = (in_edge == "rise") == out_rises_first
        out_edge = "rise" if rising else "fall"
        low, high = (SLEW_LOW, SLEW_HIGH) if rising else (SLEW_HIGH, SLEW_LOW)
        lines += [
            f"meas tran delay_{label}_{key} trig v(in{index}) val={vdd * DELAY_THRESHOLD} {in_edge}=1 "
            f"targ {out} val={vdd * DELAY_THRESHOLD} {out_edge}=1",
            f"meas tran slew_{label}_{key} trig {out} val={vdd * low} {out_edge}=1 "
            f"targ {out} val={vdd * high} {out_edge}=1",
            f"meas tran supply_{label}_{key} integ i(vdd{index}) from={start:.6e} to={end:.6e}",
            f"meas tran input_{label}_{key} integ i(vin{index}) from={start:.6e} to={end:.6e}",
            f"meas tran end_{label}_{key} find {out} at={end - MARGIN:.6e}",
        ]
    return lines


def shared_deck(arc, cell, corner, netlist, slew, loads):
    """The first method: one transient of seven copies of the cell, one for each load, on one ramp up and down.

    Every copy takes the step of the smallest load and the window of the largest. The benchmark keeps
    it to compare with the method that the characteriser uses. Each copy's supply charge is also taken
    over the window of its own load (fitted_LABEL_INDEX), as the second method takes it.
    """
    vdd = corner["vdd"]
    ramp = ramp_time(slew)
    span = ramp + settle_time(max(loads), corner["process"])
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
    fitted = {}
    for index, load in enumerate(loads):
        lines += measure_lines(arc, vdd, index, index, edges)
        fitted[index] = ramp + settle_time(load, corner["process"])
        lines += [f"meas tran fitted_{label}_{index} integ i(vdd{index}) from={start:.6e} to={start + fitted[index]:.6e}"
                  for label, start, _ in edges]
    lines += ["rusage all", ".endc", ".end"]
    windows = {index: span for index in range(len(loads))}
    return "\n".join(lines) + "\n", windows, fitted


def arc_deck(arc, cell, corner, netlist, slews, loads):
    """Every slew and load of one arc in one ngspice process, one copy of the cell.

    Each transient has its own load, ramp, step limit and window: the ramp source and the load
    capacitor are altered before each run, and its vectors are dropped once it is measured.
    """
    vdd = corner["vdd"]
    steps = plan(loads, corner["process"])
    nodes = copy_nodes(cell, 0, input_nodes(arc, cell, 0))
    lines = header(f"{arc.cell} {arc.name}, every slew and load", corner, netlist)
    lines += [
        f"vdd0 vdd0 0 {vdd}",
        f"vin0 in0 0 pwl({ramp_source(vdd, START, 2 * START, START / 2)})",
        f"x0 {' '.join(nodes)} {arc.cell}",
        f"cload0 {arc.pin.lower()}0 0 {loads[0]}p",
        f".option {TRAN_OPTIONS}",
        ".control",
    ]
    windows = {}
    for slew_index, slew in enumerate(slews):
        ramp = ramp_time(slew)
        for load_index, load in enumerate(loads):
            step, settle = steps[load]
            span = ramp + settle
            edges, stop = edge_windows(span)
            key = f"{slew_index}_{load_index}"
            windows[key] = span
            lines += [
                f"alter @vin0[pwl] = [ {ramp_source(vdd, edges[0][1], edges[1][1], ramp)} ]",
                f"alter cload0 = {load * 1e-12:.6e}",
                f"tran {TRAN_STEP:.3e} {stop:.6e} 0 {step:.3e}",
            ]
            lines += measure_lines(arc, vdd, 0, key, edges)
            lines.append("destroy all")
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n", windows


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
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(folder, "ngspice.out"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=environment)
        if started:
            started(process)
        process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    # one ngspice at a time in this process, so the children's usage grew by this run alone
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(os.path.join(folder, "ngspice.out")) as handle:
        text = handle.read()
    if process.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited with {process.returncode}")
    for line in text.splitlines():
        if re.match(r"\s*(Error|ERROR)\b", line) or "could not find a valid modelname" in line:
            raise SpiceError(f"{folder}: {line.strip()}")
    return Output(text, seconds)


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


def currents(text, count, where="ngspice output"):
    """Current delivered by the supply and by the high inputs of each copy of the leakage deck."""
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
    return [-(values[("vdd", index)] + values[("vhigh", index)]) for index in range(count)]
