"""Compare bench: delay and energy of every drawn cell next to its kit equivalent.

`python -m amble_carry.compare map` maps each drawn cell's catalogue function onto sg13g2_stdcell
with Yosys and ABC against the kit's typical Liberty (an output that maps to a wire gets an
sg13g2_buf_1), into build/compare/; for a drive-2 cell the cells that drive its outputs are taken
at _2, or buffered by sg13g2_buf_2 where the kit has no _2. `python -m amble_carry.compare deck` writes benches/compare.sp:
our cell and its kit equivalent, each on its own supply, each input driven by sg13g2_buf_1 on a
supply of its own, each output loaded by one sg13g2_inv_1 and 2 fF, over the swing bench's sequence
of every ordered pair of input states, 2 ns a state. `python -m amble_carry.compare post` reads the
waveforms in $SIGNOFF_DIR and prints, for each cell, the ratios of the specification's stretch rows
and the figures behind them.
"""
import argparse
import json
import os
import re
import subprocess
import sys

from . import catalogue, layout, tech
from .swing import LOAD, STEP, SwingError, input_states, pairs_sequence, pwl_source, read_samples, spec_check

SAMPLES = "compare_samples.txt"
DECK = os.path.join("benches", "compare.sp")
MAPPED = os.path.join("build", "compare")


class CompareError(Exception):
    pass


def kit_liberty():
    return tech.kit_path("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")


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
        raise CompareError(f"{path}: {error.strerror}") from None
    if not ports:
        raise CompareError(f"{path}: no .SUBCKT")
    return ports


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


def deck(mappings, ports):
    """The compare deck for {cell name: kit instances}, in the order given."""
    lines = ["* Compare bench: our cells next to their kit equivalents (see amble_carry/compare.py)",
             "* Generated by python -m amble_carry.compare deck; do not edit.",
             "vdd vdd 0 {vdd}", "vss vss 0 0"]
    probes = []
    stop = 0.0
    for name, instances in mappings.items():
        cell = catalogue.cell(name)
        states = input_states(cell)
        order = pairs_sequence(len(states))
        stop = max(stop, len(order) * STEP)
        for side in ("ours", "kit"):
            prefix = f"{name}_{side}"
            lines.append(f"* {name}, {'our cell' if side == 'ours' else 'kit equivalent'}")
            lines.append(f"v{prefix}_vdd {prefix}_vdd 0 {{vdd}}")
            lines.append(f"v{prefix}_drv {prefix}_drv 0 {{vdd}}")
            for pin in cell.inputs:
                source = node(prefix, pin) + "_src"
                lines.append(pwl_source(source, states, order, pin))
                lines.append(f"xbuf_{node(prefix, pin)} {node(prefix, pin)} {source} {prefix}_drv vss sg13g2_buf_1")
            # the copy under test, and two held copies whose supplies give the leakage of 000 and 111
            copies = [("", lambda pin: node(prefix, pin), f"{prefix}_vdd")]
            lines.append(f"v{prefix}_leak0 {prefix}_leak0 0 {{vdd}}")
            lines.append(f"v{prefix}_leak1 {prefix}_leak1 0 {{vdd}}")
            for held, rail in (("leak0", "vss"), ("leak1", "vdd")):
                copies.append((held, lambda pin, held=held, rail=rail: rail if pin in cell.inputs
                               else node(f"{prefix}_{held}", pin), f"{prefix}_{held}"))
            for suffix, net_of, supply in copies:
                tag = f"{prefix}_{suffix}" if suffix else prefix
                if side == "ours":
                    pins = [net_of(pin) for pin in cell.inputs + cell.outputs]
                    lines.append(f"xdut_{tag} " + " ".join(pins) + f" {supply} vss {name}")
                    continue
                for index, (kind, connections) in enumerate(instances):
                    if kind not in ports:
                        raise CompareError(f"kit_{name}: no netlist ports for {kind}")
                    nets = []
                    for port in ports[kind]:
                        if port == "VDD":
                            nets.append(supply)
                        elif port == "VSS":
                            nets.append("vss")
                        elif port in connections:
                            net = connections[port]
                            pin_net = net in cell.inputs or net in cell.outputs
                            nets.append(net_of(net) if pin_net else node(tag, net))
                        else:
                            raise CompareError(f"kit_{name}: {kind} port {port} is not connected")
                    lines.append(f"xkit_{tag}_{index} " + " ".join(nets) + f" {kind}")
            for pin in cell.outputs:
                lines.append(f"xload_{node(prefix, pin)} {node(prefix, pin)}_load {node(prefix, pin)} vdd vss sg13g2_inv_1")
                lines.append(f"c{node(prefix, pin)} {node(prefix, pin)} 0 {LOAD}")
            probes += [f"v({node(prefix, pin)})" for pin in cell.inputs + cell.outputs]
            probes += [f"i(v{prefix}_vdd)", f"i(v{prefix}_drv)", f"i(v{prefix}_leak0)", f"i(v{prefix}_leak1)"]
    lines += [f".tran 10p {stop:.6g}", ".control", "run", f"wrdata {SAMPLES} " + " ".join(probes), ".endc", ".end", ""]
    return "\n".join(lines)


# MEASURING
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
    """Charge that a supply source delivers (ngspice's source current is negative when it delivers)."""
    total = 0.0
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if start is not None and t1 <= start or stop is not None and t0 >= stop:
            continue
        total -= 0.5 * (currents[index - 1] + currents[index]) * (t1 - t0)
    return total


def delays(cell, inputs, outputs, vdd):
    """(transition, output, delay) of every output that moves, from the last input that moved.

    inputs and outputs are (times, values) in the cell's pin order. A transition is the change into
    state index k of the sequence, from k * STEP.
    """
    states = input_states(cell)
    order = pairs_sequence(len(states))
    half = vdd / 2
    found = []
    for index in range(1, len(order)):
        before, after = states[order[index - 1]], states[order[index]]
        start, stop = index * STEP, (index + 1) * STEP
        moved = [pin for pin in cell.inputs if before[pin] != after[pin]]
        if not moved:
            continue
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


def side_figures(cell, waves, vdd):
    """Figures of one side from its waves: inputs, outputs, supply current and driver current."""
    inputs = waves[:len(cell.inputs)]
    outputs = waves[len(cell.inputs):len(cell.inputs) + len(cell.outputs)]
    supply, driver, held_low, held_high = waves[-4:]
    found = delays(cell, inputs, outputs, vdd)
    steps = len(pairs_sequence(len(input_states(cell))))
    transitions, end = steps - 1, steps * STEP
    # the held copies draw their leakage from the operating point on; read it at the end
    leakage = {label: -currents[-1] * vdd for label, (_, currents) in (("low", held_low), ("high", held_high))}
    slowest = worst(found)
    return {
        "delay": sum(delay for _, _, delay in found) / len(found),
        "count": len(found),
        "worst": slowest,
        "energy": charge(*supply, 0, end) * vdd / transitions,
        "input_energy": charge(*driver, 0, end) * vdd / transitions,
        "leak_low": leakage["low"],
        "leak_high": leakage["high"],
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


def post(folder, vdd, names):
    cells = [catalogue.cell(name) for name in names]
    per_side = [len(cell.inputs) + len(cell.outputs) + 4 for cell in cells]
    try:
        waves = read_samples(os.path.join(folder, SAMPLES), 2 * sum(per_side))
    except SwingError as error:
        raise CompareError(str(error)) from None
    lines, start = [], 0
    for cell, width in zip(cells, per_side):
        ours = side_figures(cell, waves[start:start + width], vdd)
        kit = side_figures(cell, waves[start + width:start + 2 * width], vdd)
        start += 2 * width
        lines += cell_lines(cell.name, ours, kit)
    return lines


# THE RUN'S FIGURES
FIGURES = ("delay_ratio", "energy_ratio", "delay_ps", "delay_count", "worst_delay_ps", "worst_transition",
           "energy_fj", "input_energy_fj", "leakage_low_pw", "leakage_high_pw",
           "kit_delay_ps", "kit_delay_count", "kit_worst_delay_ps", "kit_worst_transition", "kit_energy_fj",
           "kit_input_energy_fj", "kit_leakage_low_pw", "kit_leakage_high_pw")


def run_figures(report_path):
    """{where: {figure: value}} of every compare run of a signoff run, and its report's compare rows.

    report.json holds each row's verdict and worst value; the figures behind the ratios are in the
    post.log of each run, under spec/compare/ beside it.
    """
    spec = spec_check(report_path, CompareError)
    rows = {item["name"]: item for item in spec.get("items", []) if item.get("name", "").endswith("_ratio")}
    rows.update({note.split()[2].rstrip(","): {"name": note.split()[2].rstrip(","), "text": note}
                 for note in spec.get("notes", []) if note.startswith("stretch row ")})
    folder = os.path.join(os.path.dirname(report_path), "spec", "compare")
    if not os.path.isdir(folder):
        raise CompareError(f"{folder}: no compare runs")
    found = {}
    for run in sorted(os.listdir(folder)):
        path = os.path.join(folder, run, "post.log")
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
        found[run.replace("_temp_", " temp=")] = figures
    return found, rows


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
             "to VDD/2 of each output that moves, averaged over those (their count in brackets); energy is the "
             "charge from the cell's own supply times VDD over the whole sequence, per transition; input energy "
             "is that of the buffers that drive the inputs; leakage is that of held copies in the states of all "
             "inputs low and all high. A ratio is ours over the kit equivalent's; the specification asks at most "
             "1.0 of both, in stretch rows that gate nothing. Our area is the lvs check's cell box, the kit "
             "equivalent's the sum of its cells' Liberty areas. For a drive-2 cell each kit cell that drives an output "
             "is taken at _2 where the kit has one, and otherwise drives the output through sg13g2_buf_2 (review "
             "finding R5). ``tests/test_compare.py`` repeats one transition "
             "of amble_fa_1 at 27 C with a 1 ps step against the bench's 10 ps, and checks the bench's reading "
             "against ngspice's own measures of the same waveform.", "",
             "Kit equivalents", "---------------", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - cell", "     - area (um2)", "     - kit equivalent (Yosys and ABC)", "     - kit area (um2)"]
    for name in names:
        kinds = [kind for kind, _ in mappings[name]]
        kit_area = sum(areas[kind] for kind in kinds)
        lines += [f"   * - {name}", f"     - {our_areas.get(name, float('nan')):.3f}",
                  f"     - {', '.join(kinds)}", f"     - {kit_area:.3f}"]
    lines.append("")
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m amble_carry.compare")
    parser.add_argument("action", choices=("map", "deck", "post", "check", "doc"))
    parser.add_argument("--out", default=None)
    parser.add_argument("--report", default=os.path.join("build", "signoff", "amble", "report.json"))
    args = parser.parse_args(argv)
    names = layout.drawn_cells()
    try:
        if args.action in ("check", "doc"):
            found, rows = run_figures(args.report)
            missing = missing_figures(found, rows, names)
            if missing:
                for entry in missing:
                    print(f"compare: missing {entry}", file=sys.stderr)
                return 1
            if args.action == "check":
                print(f"compare: every figure of {len(names)} cells at {len(found)} runs is there")
                return 0
            from .datasheet import DatasheetError, run_name
            with open(args.report) as handle:
                report = json.load(handle)
            our_areas = {name: report.get("figures", {}).get(f"{name}.area_um2") for name in names}
            if any(value is None for value in our_areas.values()):
                raise CompareError(f"{args.report}: no area figure of every cell (run the lvs check too)")
            mappings = {name: map_cell(name) for name in names}
            try:
                run = run_name(args.report)
            except DatasheetError as error:
                raise CompareError(str(error)) from None
            with open(args.out or os.path.join("doc", "compare.rst"), "w") as handle:
                handle.write(page(found, rows, names, mappings, our_areas, run, args.report))
            return 0
        if args.action in ("map", "deck"):
            mappings = {name: map_cell(name) for name in names}
            if args.action == "map":
                for name, instances in mappings.items():
                    print(f"kit_{name}: " + " ".join(kind for kind, _ in instances))
                return 0
            with open(args.out or DECK, "w") as handle:
                handle.write(deck(mappings, kit_ports()))
            print(args.out or DECK)
            return 0
        folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
        if not folder or not vdd:
            raise CompareError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
        print("\n".join(post(folder, float(vdd), names)))
        return 0
    except (CompareError, ValueError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
