"""Compare bench: delay and energy of every drawn cell next to its kit equivalent.

`python -m amble_carry.compare map` maps each drawn cell's catalogue function onto sg13g2_stdcell
with Yosys and ABC (build/compare/). `python -m amble_carry.compare deck` writes one deck a family,
benches/compare_FAMILY.sp, in which each drawn cell of the family and its kit equivalent stand side
by side on the walk of input states that the swing bench takes. `python -m amble_carry.compare post
--family FAMILY` reads the waveforms and operating points in $SIGNOFF_DIR and prints, for each cell
of the family, the ratios of the specification's stretch rows and the figures behind them.
"""
import argparse
import json
import os
import re
import subprocess
import sys

from . import catalogue, layout, tech
from .report import run_name, spec_check
from .stimulus import (LOAD, STEP, cell_sequence, changes, charge, crossings, end_time, kit_ports, post_run,
                       pwl_source, read_point, read_samples, transient, write_decks)

SAMPLES = "compare_samples.txt"
LEAKAGE = {"low": "compare_leakage_low.txt", "high": "compare_leakage_high.txt"}
BENCHES = os.path.join("benches", "compare_{family}.sp")
MAPPED = os.path.join("build", "compare")

# The kit's PSP transistors add nothing to ngspice's truncation error, so with the default charge
# tolerance only the cap steers the step. At 1e-17 C the extracted wiring capacitors hold the step
# short wherever a node moves, and a settled stretch runs in steps of up to 1 ns. At 3e-17 C and at
# 1e-16 C some output edges of the full adders were more than 1 ps from a run at 1 ps steps.
CAP = 1e-9
OPTIONS = "chgtol=1e-17"
# a run at 1 ps steps, against which tests hold every output edge
REFERENCE = {"cap": 1e-12, "options": ""}

# TARGETS OF THE THIRD PLAN (ours over the kit equivalent's at 27 C; they gate nothing)
TARGET_TEMP = "27"
TARGETS = (("mean delay", 1.00), ("worst delay", 1.15), ("energy", 0.85), ("energy with drivers", 1.00))
WIDTH_SHARE = 0.75
# A half adder that shares one NAND between S and CO needs about 10 gate columns, one site more than
# 0.75 of its kit equivalent's 13 (review finding R18).
WIDTH_TARGETS = {"amble_ha_1": 10}
# widths of the first release in sites, which a redesign may not exceed
FIRST_RELEASE_SITES = {"amble_inxa1_1": 22, "amble_inxa2_1": 15, "amble_inxa3_1": 12, "amble_fa_1": 18,
                       "amble_ha_1": 13, "amble_inxa1_2": 24, "amble_inxa2_2": 17, "amble_inxa3_2": 14,
                       "amble_fa_2": 20, "amble_ha_2": 14}
# what each redesign tried, for the cells that miss a target
TRIED = {
    "amble_inxa1_1": "Not redrawn yet. Its transmission-gate XOR3 (22 devices: a NAND and an OAI give X XNOR Y, "
                     "an inverter X XOR Y, and CI picks one into the S stage) was studied before layout. Each "
                     "transmission gate lies between the Metal1 columns that join the rows of the two nets it "
                     "passes, and the two gates take CI and CIb in opposite rows, so the pair needs several crossings "
                     "over one pocket, which the stick step makes only with horizontal Metal2 jumpers (Stick "
                     "diagrams, Transmission gates).",
    "amble_inxa1_2": "Not redrawn yet, for the reason of drive 1.",
    "amble_fa_1": "Carry stage sized to the widest devices that the row allows (Datasheet, Sizing), which moved the mean "
                  "delay from 1.159. In a probe, a wider sum stage gained no delay and raised the energy with drivers to "
                  "1.057, and carry devices past the row's NWell limits reached a mean delay of 1.058. S passes three "
                  "stages (carry, sum, inverter). S from a complex stage of its own needs inverted inputs and an inner "
                  "carry, 34 devices by our count, and was not drawn.",
    "amble_inxa2_1": "Carry stage sized (Datasheet, Sizing), which moved the mean delay from 1.197 and the worst from "
                     "1.490. The worst transition is X falling with Y high and CI low (110 to 010): cob rises, sb falls "
                     "through the series cob NMOS and S rises, three stages. A probe with the sum stage's NMOS at 0.96 um, "
                     "on an earlier carry sizing, gave a worst delay of 1.336 at a mean of 1.162. S from a NAND of CIb and "
                     "an OAI of X, Y and cob (24 devices) keeps three stages on that path and was not drawn.",
    "amble_inxa3_1": "S comes from a mirror stage of its own at inv_1's widths, a complex-gate output (Datasheet), which "
                     "moved the mean delay from 1.177 and the worst from 0.978. The cell grew from 12 to 16 sites, and "
                     "each input drives two mirror stages, which costs energy with drivers. In a probe, the carry stage "
                     "at the inner widths (0.64 um and 1.00 um) gave 1.094, and at 0.50 um and 0.80 um 1.058, each with a "
                     "slower CO. Sizing alone, with the inverter pair kept, reached a mean delay of 1.131.",
    "amble_inxa3_2": "Carry stage sized (Datasheet, Sizing), which moved the mean delay from 1.198. The S stage of "
                     "amble_inxa3_1 at inv_2's widths needs two fingers a device, 20 devices for S alone, and was not "
                     "drawn.",
    "amble_ha_1": "Not redrawn yet. Its 14 devices need two Activ breaks, because the NMOS row has six nodes of odd "
                  "degree, and so at least 4.91 um of Activ and edge margins (three islands, one uncontacted "
                  "pitch), more than the 4.80 um of 10 sites. Sizing the NAND and the OAI alone reached neither the delay nor "
                  "the energy target before layout.",
}


class CompareError(ValueError):
    pass


def kit_liberty():
    return tech.kit_path("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")


def kit_outputs(path=None):
    """Output ports of every kit cell, from the *.PININFO lines of the kit's CDL."""
    path = path or tech.kit_path("libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl")
    outputs, cell = {}, None
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                words = line.split()
                if words[:1] == [".SUBCKT"]:
                    cell = words[1]
                elif words[:1] == ["*.PININFO"]:
                    if cell is None:
                        raise CompareError(f"{path}:{number}: *.PININFO outside a subcircuit")
                    pins = [word.rsplit(":", 1) for word in words[1:]]
                    if any(len(pin) != 2 or pin[1] not in ("I", "O", "B") for pin in pins):
                        raise CompareError(f"{path}:{number}: cannot read {line.strip()!r}")
                    outputs[cell] = [name for name, kind in pins if kind == "O"]
    except OSError as error:
        raise CompareError(f"{path}: {error.strerror}") from None
    if not outputs:
        raise CompareError(f"{path}: no *.PININFO")
    return outputs


def at_drive(instances, cell, outputs):
    """The kit equivalent at the cell's drive (review finding R5).

    At drive 1 the mapping stands. At drive 2 each instance that drives an output pin becomes its _2
    variant where the kit has one; where it has none, its output goes through an sg13g2_buf_2.
    outputs holds the output ports of every kit cell (kit_outputs).
    """
    if cell.drive == 1:
        return list(instances)
    if cell.drive != 2:
        raise CompareError(f"{cell.name}: no kit stage for drive {cell.drive}")
    placed, buffers = [], []
    for kind, connections in instances:
        if kind not in outputs:
            raise CompareError(f"kit_{cell.name}: no output ports for {kind}")
        driven = [port for port in outputs[kind] if connections.get(port) in cell.outputs]
        upsized = re.sub(r"_1$", "_2", kind)
        if not driven:
            placed.append((kind, connections))
        elif upsized != kind and upsized in outputs:
            placed.append((upsized, connections))
        else:
            connections = dict(connections)
            for port in driven:
                pin = connections[port]
                connections[port] = f"{pin}_pre"
                buffers.append(("sg13g2_buf_2", {"A": f"{pin}_pre", "X": pin}))
            placed.append((kind, connections))
    return placed + buffers


def kit_areas(path=None):
    areas = {}
    text = open(path or kit_liberty()).read()
    for name, area in re.findall(r"cell \((\w+)\)\s*\{\s*area\s*:\s*([\d.]+)", text):
        areas[name] = float(area)
    return areas


# THE KIT EQUIVALENTS
def verilog_expression(function):
    return function.replace("!", "~")


def module_text(cell):
    ports = ", ".join([f"input {pin}" for pin in cell.inputs] + [f"output {pin}" for pin in cell.outputs])
    lines = [f"module kit_{cell.name} ({ports});"]
    lines += [f"  assign {pin} = {verilog_expression(cell.functions[pin])};" for pin in cell.outputs]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def map_cell(name, folder=MAPPED):
    """Instances (type, {port: net}) of the kit equivalent of a cell, from Yosys and ABC."""
    cell = catalogue.cell(name)
    os.makedirs(folder, exist_ok=True)
    source = os.path.join(folder, f"kit_{name}.v")
    result = os.path.join(folder, f"kit_{name}.json")
    with open(source, "w") as handle:
        handle.write(module_text(cell))
    liberty = kit_liberty()
    script = (f"read_verilog {source}; read_liberty -lib {liberty}; synth -top kit_{name} -flatten; "
              f"abc -liberty {liberty}; opt_clean; insbuf -buf sg13g2_buf_1 A X; opt_clean; write_json {result}")
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if run.returncode != 0:
        raise CompareError(f"yosys failed on kit_{name}: {run.stderr.strip()[-400:]}")
    return at_drive(read_mapping(result, name), cell, kit_outputs())


def read_mapping(path, name):
    try:
        with open(path) as handle:
            module = json.load(handle)["modules"][f"kit_{name}"]
    except (OSError, KeyError, json.JSONDecodeError) as error:
        raise CompareError(f"{path}: no mapped module kit_{name} ({error})") from None
    nets = {}
    for port, info in module["ports"].items():
        nets[info["bits"][0]] = port
    instances = []
    for index, (_, instance) in enumerate(sorted(module["cells"].items())):
        connections = {}
        for pin, bits in instance["connections"].items():
            bit = bits[0]
            if isinstance(bit, str):
                raise CompareError(f"{path}: kit_{name} ties {instance['type']} pin {pin} to the constant {bit}")
            connections[pin] = nets.get(bit, f"n{bit}")
        instances.append((instance["type"], connections))
    if not instances:
        raise CompareError(f"{path}: kit_{name} maps to no cell")
    return instances


# THE DECK
def node(prefix, pin):
    return f"{prefix}_{pin}".lower()


def family_of(names):
    """The one family of the cells named; a deck holds the cells of exactly one family."""
    found = layout.families_of(list(names))
    if len(found) != 1:
        raise CompareError(f"a deck holds one family, not {', '.join(found) or 'none'}")
    return found[0]


def family_deck(family, folder=MAPPED, cap=CAP, options=OPTIONS):
    """The compare deck of a family's drawn cells, their kit equivalents mapped into folder."""
    drawn = layout.drawn_families()
    if family not in drawn:
        raise CompareError(f"no drawn cell of the family {family!r}; there are {', '.join(drawn)}")
    return deck({name: map_cell(name, folder) for name in drawn[family]}, kit_ports(), cap, options)


def deck(mappings, ports, cap=CAP, options=OPTIONS):
    """The compare deck for {cell name: kit instances} of one family, in the order given, with steps of at
    most cap (s).

    Each side's supply gives its leakage in two operating points, one before the walk with every
    input low and one after it with every input high: the sources of the walk stand on the node
    hold, which is then raised to VDD. Both points also record the inputs, so that post can see
    that they were low and high.
    """
    family = family_of(mappings)
    lines = [f"* Compare bench of the {family} family: our cells next to their kit equivalents (see amble_carry/compare.py)",
             f"* Generated by python -m amble_carry.compare deck --family {family}; do not edit.",
             "vdd vdd 0 {vdd}", "vss vss 0 0", "vhold hold 0 0"]
    probes, points = [], []
    stop = 0.0
    for name, instances in mappings.items():
        cell = catalogue.cell(name)
        states, order = cell_sequence(cell)
        stop = max(stop, end_time(order))
        for side in ("ours", "kit"):
            prefix = f"{name}_{side}"
            lines.append(f"* {name}, {'our cell' if side == 'ours' else 'kit equivalent'}")
            lines.append(f"v{prefix}_vdd {prefix}_vdd 0 {{vdd}}")
            lines.append(f"v{prefix}_drv {prefix}_drv 0 {{vdd}}")
            for pin in cell.inputs:
                source = node(prefix, pin) + "_src"
                lines.append(pwl_source(source, states, order, pin, "hold"))
                lines.append(f"xbuf_{node(prefix, pin)} {node(prefix, pin)} {source} {prefix}_drv vss sg13g2_buf_1")
            if side == "ours":
                pins = [node(prefix, pin) for pin in cell.inputs + cell.outputs]
                lines.append(f"xdut_{prefix} " + " ".join(pins) + f" {prefix}_vdd vss {name}")
            else:
                lines += kit_lines(name, cell, instances, ports, prefix)
            for pin in cell.outputs:
                lines.append(f"xload_{node(prefix, pin)} {node(prefix, pin)}_load {node(prefix, pin)} vdd vss sg13g2_inv_1")
                lines.append(f"c{node(prefix, pin)} {node(prefix, pin)} 0 {LOAD}")
            probes += [f"v({node(prefix, pin)})" for pin in cell.inputs + cell.outputs]
            probes += [f"i(v{prefix}_vdd)", f"i(v{prefix}_drv)"]
            points += [f"i(v{prefix}_vdd)"] + [f"v({node(prefix, pin)})" for pin in cell.inputs]
    lines += transient(stop, cap, options)
    lines += [".control",
              "op", "let level = v(vdd)", "set high = $&level", f"wrdata {LEAKAGE['low']} " + " ".join(points),
              "run", f"wrdata {SAMPLES} " + " ".join(probes),
              "alter vhold dc = $high",
              "op", f"wrdata {LEAKAGE['high']} " + " ".join(points),
              ".endc", ".end", ""]
    return "\n".join(lines)


def kit_lines(name, cell, instances, ports, prefix):
    """Instance lines of the kit equivalent of a cell, its pins on the side's nets."""
    lines = []
    for index, (kind, connections) in enumerate(instances):
        if kind not in ports:
            raise CompareError(f"kit_{name}: no netlist ports for {kind}")
        nets = []
        for port in ports[kind]:
            if port == "VDD":
                nets.append(f"{prefix}_vdd")
            elif port == "VSS":
                nets.append("vss")
            elif port in connections:
                nets.append(node(prefix, connections[port]))
            else:
                raise CompareError(f"kit_{name}: {kind} port {port} is not connected")
        lines.append(f"xkit_{prefix}_{index} " + " ".join(nets) + f" {kind}")
    return lines


# MEASURING
def delays(cell, inputs, outputs, vdd, order=None):
    """(transition, output, delay) of every output that moves, from the last input that moved.

    inputs and outputs are (times, values) in the cell's pin order. A transition is the change into
    state index k of the walk (the bench's unless order is given), from k * STEP.
    """
    states, walk = cell_sequence(cell)
    order = walk if order is None else order
    half = vdd / 2
    found = []
    for index in changes(order):
        before, after = states[order[index - 1]], states[order[index]]
        start, stop = index * STEP, (index + 1) * STEP
        moved = [pin for pin in cell.inputs if before[pin] != after[pin]]
        marks = []
        for pin in moved:
            times, values = inputs[cell.inputs.index(pin)]
            seen = crossings(times, values, half, start, stop)
            if not seen:
                raise CompareError(f"{cell.name}: input {pin} does not cross VDD/2 after {start:.4g} s")
            marks.append(seen[0])
        reference = max(marks)
        was = catalogue.evaluate(cell, before)
        now = catalogue.evaluate(cell, after)
        for pin in cell.outputs:
            if was[pin] == now[pin]:
                continue
            times, values = outputs[cell.outputs.index(pin)]
            seen = [moment for moment in crossings(times, values, half, start, stop) if moment >= reference]
            if not seen:
                raise CompareError(f"{cell.name}: output {pin} does not cross VDD/2 after transition {index}")
            found.append((index, pin, seen[-1] - reference))
    return found


def worst(found):
    """The largest delay of (transition, output, delay), the first of equal ones."""
    if not found:
        raise CompareError("no output moved")
    return max(found, key=lambda entry: entry[2])


def side_figures(cell, waves, vdd, leakage, order=None):
    """Figures of one side from its waves (inputs, outputs, supply current and driver current) and
    the supply currents of its two operating points, leakage = {"low": A, "high": A}.

    Energy is the charge of the whole walk over the transitions in which some input changes, because
    a state followed by itself moves nothing (56 of the 64 steps of a three-input walk).
    """
    order = cell_sequence(cell)[1] if order is None else order
    inputs = waves[:len(cell.inputs)]
    outputs = waves[len(cell.inputs):len(cell.inputs) + len(cell.outputs)]
    supply, driver = waves[-2:]
    found = delays(cell, inputs, outputs, vdd, order)
    transitions, end = len(changes(order)), end_time(order)
    if transitions == 0:
        raise CompareError(f"{cell.name}: the walk changes no input")
    slowest = worst(found)
    return {
        "delay": sum(delay for _, _, delay in found) / len(found),
        "count": len(found),
        "worst": slowest,
        "energy": charge(*supply, 0, end) * vdd / transitions,
        "input_energy": charge(*driver, 0, end) * vdd / transitions,
        "leak_low": -leakage["low"] * vdd,
        "leak_high": -leakage["high"] * vdd,
    }


def cell_lines(name, ours, kit):
    if kit["delay"] <= 0 or kit["energy"] <= 0:
        raise CompareError(f"{name}: the kit equivalent's delay or energy is not positive")
    transition, pin, _ = ours["worst"]
    lines = [f"{name}_delay_ratio = {ours['delay'] / kit['delay']:.4f}",
             f"{name}_energy_ratio = {ours['energy'] / kit['energy']:.4f}"]
    for side, figures in (("", ours), ("kit_", kit)):
        lines += [f"{name}_{side}delay_ps = {figures['delay'] * 1e12:.2f}",
                  f"{name}_{side}delay_count = {figures['count']}",
                  f"{name}_{side}worst_delay_ps = {figures['worst'][2] * 1e12:.2f}",
                  f"{name}_{side}worst_transition = {figures['worst'][0]}",
                  f"{name}_{side}energy_fj = {figures['energy'] * 1e15:.3f}",
                  f"{name}_{side}input_energy_fj = {figures['input_energy'] * 1e15:.3f}",
                  f"{name}_{side}leakage_low_pw = {figures['leak_low'] * 1e12:.1f}",
                  f"{name}_{side}leakage_high_pw = {figures['leak_high'] * 1e12:.1f}"]
    return lines


def leakage_currents(folder, cells, vdd):
    """{(cell name, side): {"low": A, "high": A}}, the supply current of each side at the operating
    points with every input low and every input high, each checked to have its inputs there."""
    columns = [(cell.name, side, pin) for cell in cells for side in ("ours", "kit") for pin in ["VDD", *cell.inputs]]
    found = {}
    for level, path in LEAKAGE.items():
        values = read_point(os.path.join(folder, path), columns)
        for name, side, pin in columns:
            if pin == "VDD":
                found.setdefault((name, side), {})[level] = values[(name, side, pin)]
                continue
            share = values[(name, side, pin)] / vdd
            if share > 0.1 if level == "low" else share < 0.9:
                raise CompareError(f"{path}: input {pin} of {name}_{side} is at {share:.0%} of VDD, not {level}")
    return found


def post(folder, vdd, names):
    cells = [catalogue.cell(name) for name in names]
    per_side = [len(cell.inputs) + len(cell.outputs) + 2 for cell in cells]
    stop = max(end_time(cell_sequence(cell)[1]) for cell in cells)
    waves = read_samples(os.path.join(folder, SAMPLES), 2 * sum(per_side), stop)
    leakage = leakage_currents(folder, cells, vdd)
    lines, start = [], 0
    for cell, width in zip(cells, per_side):
        figures = {}
        for side in ("ours", "kit"):
            figures[side] = side_figures(cell, waves[start:start + width], vdd, leakage[(cell.name, side)])
            start += width
        lines += cell_lines(cell.name, figures["ours"], figures["kit"])
    return lines


# THE RUN'S FIGURES
FIGURES = ("delay_ratio", "energy_ratio", "delay_ps", "delay_count", "worst_delay_ps", "worst_transition",
           "energy_fj", "input_energy_fj", "leakage_low_pw", "leakage_high_pw",
           "kit_delay_ps", "kit_delay_count", "kit_worst_delay_ps", "kit_worst_transition", "kit_energy_fj",
           "kit_input_energy_fj", "kit_leakage_low_pw", "kit_leakage_high_pw")


def run_figures(report_path, families):
    """{where: {figure: value}} of the compare runs of every family named in a signoff run, and its
    report's compare rows.

    report.json holds each row's verdict and worst value; the figures behind the ratios are in the
    post.log of each run, under spec/compare_FAMILY/ beside it. The runs of all families at one
    point are merged into one entry.
    """
    spec = spec_check(report_path)
    rows = {item["name"]: item for item in spec.get("items", []) if item.get("name", "").endswith("_ratio")}
    rows.update({note.split()[2].rstrip(","): {"name": note.split()[2].rstrip(","), "text": note}
                 for note in spec.get("notes", []) if note.startswith("stretch row ")})
    found = {}
    for family in families:
        folder = os.path.join(os.path.dirname(report_path), "spec", f"compare_{family}")
        runs = sorted(os.listdir(folder)) if os.path.isdir(folder) else []
        if not runs:
            raise CompareError(f"{folder}: no compare runs of the {family} family")
        for run in runs:
            figures = found.setdefault(run.replace("_temp_", " temp="), {})
            for name, value in post_figures(os.path.join(folder, run, "post.log")).items():
                if name in figures:
                    raise CompareError(f"{folder}/{run}: {name} is printed by two families")
                figures[name] = value
    return found, rows


def post_figures(path):
    """{figure: value} of the lines of a post step's log, each "name = number"."""
    figures = {}
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                if not line.strip():
                    continue
                match = re.fullmatch(r"(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)", line.strip())
                if not match:
                    raise CompareError(f"{path}:{number}: cannot read {line.strip()!r}")
                figures[match.group(1)] = float(match.group(2))
    except OSError as error:
        raise CompareError(f"{path}: {error.strerror}") from None
    return figures


def missing_figures(found, rows, names, temps=("-40", "27", "125")):
    """Every compare figure of every named cell that the run lacks, at each temperature."""
    missing = []
    for temp in temps:
        runs = [where for where in found if where.endswith(f" temp={temp}")]
        if not runs:
            missing.append(f"no compare run at {temp} C")
            continue
        for where in runs:
            for name in names:
                missing += [f"{where}: {name}_{figure}" for figure in FIGURES if f"{name}_{figure}" not in found[where]]
    for name in names:
        for ratio in ("delay_ratio", "energy_ratio"):
            row = rows.get(f"{name}_{ratio}")
            if row is None or "not measured" in row.get("text", ""):
                missing.append(f"report: row {name}_{ratio} is not measured")
    return missing


def page(found, rows, names, mappings, our_areas, run, source):
    """doc/compare.rst: a table for each temperature, and the kit equivalents."""
    areas = kit_areas()
    lines = [f".. Generated by amble_carry.compare from {source} and the compare runs beside it; do not edit.", "",
             "Compare", "=======", "",
             f"Figures from the {run}, at the typical process and supply, on the extracted netlists. Each cell "
             "and its kit equivalent are driven by sg13g2_buf_1 and loaded by one sg13g2_inv_1 and 2 fF over "
             "every ordered pair of input states, 2 ns a state. Delay is from VDD/2 of the last input that moved "
             "to VDD/2 of each output that moves, averaged over those (their count in brackets). Energy is the "
             "charge from the cell's own supply times VDD over the whole walk, divided by the transitions in "
             "which some input changes (56 for three inputs, 12 for the half adder), because the walk also holds "
             "each state for a second step, in which nothing moves. Input energy is that of the buffers that drive "
             "the inputs, divided alike. Leakage is the supply current times VDD of the cell in place, outputs "
             "loaded, at an operating point with every input low and one with every input high. A ratio is ours "
             "over the kit equivalent's; the specification asks at most 1.0 of both, in stretch rows that gate "
             "nothing. Our area is the lvs check's cell box, the kit equivalent's the sum of its cells' Liberty "
             "areas. For a drive-2 cell each kit cell that drives an output is taken at _2 where the kit has one, "
             "and otherwise drives the output through sg13g2_buf_2 (review finding R5).", "",
             "Each family has a deck of its own (``benches/compare_fa.sp`` and so on). The decks run the "
             "trapezoidal rule with a charge tolerance of 1e-17 C and steps of up to 1 ns, so that the extracted "
             "capacitors hold the step short wherever a node moves. ``tests/test_compare.py`` holds every output "
             "edge of the half adders' deck to the same deck at 1 ps steps within 1 ps (review finding R14), the "
             "energy per transition of a walk of four steps to the charge given, and the leakage of amble_ha_1 to "
             "a second deck within 1%. It also repeats one transition of amble_fa_1 at "
             "27 C at 10 ps and 1 ps steps against ngspice's own measures. ``doc/bench_step.rst`` gives the "
             "study of every family at every temperature.", "",
             "Kit equivalents", "---------------", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - cell", "     - area (um2)", "     - kit equivalent (Yosys and ABC)", "     - kit area (um2)"]
    for name in names:
        kinds = [kind for kind, _ in mappings[name]]
        kit_area = sum(areas[kind] for kind in kinds)
        lines += [f"   * - {name}", f"     - {our_areas.get(name, float('nan')):.3f}",
                  f"     - {', '.join(kinds)}", f"     - {kit_area:.3f}"]
    lines.append("")
    lines += targets_table(found, names, mappings, our_areas)
    for where in sorted(found, key=lambda key: float(key.split("temp=")[1])):
        figures = found[where]
        title = f"{where.split(' temp=')[1]} C"
        lines += [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - cell", "     - delay (ps)", "     - worst (ps)", "     - energy (fJ)",
                  "     - input energy (fJ)", "     - leakage low, high (pW)", "     - delay ratio", "     - energy ratio"]
        for name in names:
            for side, label in (("", name), ("kit_", "kit equivalent")):
                get = lambda figure: figures[f"{name}_{side}{figure}"]
                lines += [f"   * - {label}",
                          f"     - {get('delay_ps'):.1f} ({int(get('delay_count'))})",
                          f"     - {get('worst_delay_ps'):.1f}",
                          f"     - {get('energy_fj'):.2f}",
                          f"     - {get('input_energy_fj'):.2f}",
                          f"     - {get('leakage_low_pw'):.0f}, {get('leakage_high_pw'):.0f}",
                          f"     - {figures[f'{name}_delay_ratio']:.3f}" if not side else "     -",
                          f"     - {figures[f'{name}_energy_ratio']:.3f}" if not side else "     -"]
        lines.append("")
    return "\n".join(lines)


def target_sites(name, kit_area):
    """Width target of a cell in sites: 0.75 of its kit equivalent's width, rounded down."""
    if name in WIDTH_TARGETS:
        return WIDTH_TARGETS[name]
    site = tech.SITE_WIDTH * tech.ROW_HEIGHT
    return int(WIDTH_SHARE * round(kit_area / site) + 1e-9)


def against_targets(figures, name, our_area, kit_area):
    """(figure, ratio, target, met) of one cell at the targets' temperature, and its sites against its width
    target. A figure that the run lacks raises CompareError."""
    def get(key):
        if f"{name}_{key}" not in figures:
            raise CompareError(f"{name}: the run has no {key} at {TARGET_TEMP} C")
        return figures[f"{name}_{key}"]
    if min(get("kit_delay_ps"), get("kit_worst_delay_ps"), get("kit_energy_fj")) <= 0 or kit_area <= 0:
        raise CompareError(f"{name}: a figure of the kit equivalent is not positive")
    ratios = {
        "mean delay": get("delay_ps") / get("kit_delay_ps"),
        "worst delay": get("worst_delay_ps") / get("kit_worst_delay_ps"),
        "energy": get("energy_fj") / get("kit_energy_fj"),
        "energy with drivers": (get("energy_fj") + get("input_energy_fj")) / (get("kit_energy_fj") + get("kit_input_energy_fj")),
    }
    rows = [(figure, ratios[figure], limit, ratios[figure] <= limit + 1e-9) for figure, limit in TARGETS]
    sites = round(our_area / (tech.SITE_WIDTH * tech.ROW_HEIGHT))
    wanted = min(target_sites(name, kit_area), FIRST_RELEASE_SITES.get(name, sites))
    rows.insert(2, ("area", our_area / kit_area, f"{wanted} sites", sites <= wanted))
    return rows, sites


def sites_column(name, sites, kit_area):
    """Sites, the width target and, for a cell wider than in the first release, its width then."""
    before = FIRST_RELEASE_SITES.get(name)
    grown = f", {before} before" if before is not None and sites > before else ""
    return f"{sites} ({target_sites(name, kit_area)}{grown})"


def targets_table(found, names, mappings, our_areas):
    """Lines of the table of every cell against the targets of the third plan."""
    runs = [where for where in found if where.endswith(f" temp={TARGET_TEMP}")]
    if len(runs) != 1:
        raise CompareError(f"{len(runs)} compare runs at {TARGET_TEMP} C, not one")
    figures = found[runs[0]]
    areas = kit_areas()
    lines = ["Targets", "-------", "",
             f"The third plan asks, at {TARGET_TEMP} C and as ours over the kit equivalent's, a mean delay of at most "
             "1.00, a worst delay of at most 1.15, at most 0.75 of the kit equivalent's width in whole sites "
             "(10 sites for amble_ha_1, review finding R18) and no more than the cell's width in the first release, an "
             "energy of at most 0.85 and an energy with the input drivers of at most 1.00. The targets gate nothing. "
             "Each miss is named with its figure to three places.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - cell", "     - devices", "     - sites (target)", "     - area", "     - mean delay",
             "     - worst delay", "     - energy", "     - energy with drivers", "     - misses and what was tried"]
    for name in names:
        kit_area = sum(areas[kind] for kind, _ in mappings[name])
        rows, sites = against_targets(figures, name, our_areas[name], kit_area)
        by_figure = {figure: (ratio, met) for figure, ratio, _, met in rows}
        misses = [f"{figure} {ratio:.3f}" for figure, ratio, _, met in rows if not met]
        note = ", ".join(misses) if misses else "none"
        if misses and name in TRIED:
            note += ". " + TRIED[name]
        lines += [f"   * - {name}", f"     - {cell_devices(name)}", f"     - {sites_column(name, sites, kit_area)}"]
        lines += [f"     - {by_figure[figure][0]:.2f}" for figure in
                  ("area", "mean delay", "worst delay", "energy", "energy with drivers")]
        lines.append(f"     - {note}")
    return lines + [""]


def cell_devices(name, folder=os.path.join("build", "schematic")):
    """MOS devices of a cell's schematic netlist, every m counted."""
    from .schematics import check
    path = os.path.join(folder, name + ".spice")
    try:
        with open(path) as handle:
            _, _, devices, _ = check.read_cell(handle.read(), path)
    except OSError as error:
        raise CompareError(f"{path}: {error.strerror}") from None
    except check.NetlistError as error:
        raise CompareError(str(error)) from None
    return len(devices)


def main(argv=None):
    drawn = layout.drawn_families()
    parser = argparse.ArgumentParser(prog="python -m amble_carry.compare")
    parser.add_argument("action", choices=("map", "deck", "kit-cells", "post", "check", "doc"))
    parser.add_argument("--family", choices=list(drawn), help="the family of post, or of the one deck to write")
    parser.add_argument("--out", default=None)
    parser.add_argument("--report", default=os.path.join("build", "signoff", "amble", "report.json"))
    args = parser.parse_args(argv)
    names = layout.drawn_cells()
    try:
        if args.action in ("check", "doc"):
            found, rows = run_figures(args.report, drawn)
            missing = missing_figures(found, rows, names)
            if missing:
                for entry in missing:
                    print(f"compare: missing {entry}", file=sys.stderr)
                return 1
            if args.action == "check":
                print(f"compare: every figure of {len(names)} cells in {len(drawn)} families is there at "
                      f"{len(found)} points")
                return 0
            with open(args.report) as handle:
                report = json.load(handle)
            our_areas = {name: report.get("figures", {}).get(f"{name}.area_um2") for name in names}
            if any(value is None for value in our_areas.values()):
                raise CompareError(f"{args.report}: no area figure of every cell (run the lvs check too)")
            mappings = {name: map_cell(name) for name in names}
            run = run_name(args.report)
            with open(args.out or os.path.join("doc", "compare.rst"), "w") as handle:
                handle.write(page(found, rows, names, mappings, our_areas, run, args.report))
            return 0
        if args.action == "deck":
            print("\n".join(write_decks(BENCHES, family_deck, drawn, args.family, args.out)))
            return 0
        if args.action in ("map", "kit-cells"):
            mappings = {name: map_cell(name) for name in names}
            if args.action == "map":
                for name, instances in mappings.items():
                    print(f"kit_{name}: " + " ".join(kind for kind, _ in instances))
                return 0
            kinds = {"sg13g2_buf_1", "sg13g2_inv_1"} | {kind for instances in mappings.values() for kind, _ in instances}
            print(" ".join(sorted(kinds)))
            return 0
        folder, vdd = post_run(args.family)
        print("\n".join(post(folder, vdd, drawn[args.family])))
        return 0
    except ValueError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
