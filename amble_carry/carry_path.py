"""Carry path of the routed block after extraction: ngspice against OpenSTA (review finding R3).

The path runs from the launching flip-flop a_q[0] through the carry chain of one built adder (sel 2
by default: bit 0 X to CO, the CI to CO arcs of bits 1 to 6, CI to S of bit 7) and the result logic
into the D pin of the capturing flip-flop result[7]. A rises from 0 to 1 with B = 0xFF, so the carry
ripples through every bit and S[7] falls.

`python -m amble_carry.carry_path run` does, at the typical and the slow corner:
1. OpenSTA on build/block/6_final.v with our Liberty and the kit's, the SDC of the flow, the SPEF
   that OpenRCX wrote with the platform's rules, and the held inputs as case analysis; the path's
   pins, edges, slews and arrival times come from its report;
2. an ngspice deck of the same path, written from the routed netlist and the SPEF: the cells'
   netlists (ours from `signoff extract`, the kit's from its SPICE library), every net of the path
   as the SPEF's resistors and capacitors (coupling capacitors taken to ground, as OpenSTA reads
   them), the other cells on those nets as real loads, the side inputs held at the values that a
   logic evaluation of the netlist gives, and the real launching and capturing flip-flops;
3. the comparison: the path delay within 10% and each stage's delay within 15%.
It writes build/carry_path/report.json and prints the figures. `... check` fails when a figure is
missing or past its limit; `... doc` writes doc/carry_path.rst from the report.
"""
import argparse
import os
import re
import subprocess
import sys

from . import tech
from .characterise import spice
from .report import read_report, write_report
from .stimulus import kit_ports

BLOCK = os.path.join("build", "block")
OUT = os.path.join("build", "carry_path")
REPORT = os.path.join(OUT, "report.json")
PATH_LIMIT = 0.10
STAGE_LIMIT = 0.15
CORNERS = {
    "typ": {"name": "typ_1p20V_27C", "process": "tt", "vdd": 1.2, "temp": 27,
            "kit_lib": "sg13g2_stdcell_typ_1p20V_25C.lib"},
    "slow": {"name": "slow_1p08V_125C", "process": "ss", "vdd": 1.08, "temp": 125,
             "kit_lib": "sg13g2_stdcell_slow_1p08V_125C.lib"},
}
SLEW_SPAN = 0.6            # the Liberty slews run from 20% to 80% of the swing
SEL = 2
A_BEFORE, A_AFTER, B_HELD = 0x00, 0x01, 0xFF


class PathError(Exception):
    pass


# NETLIST
ESCAPED = re.compile(r"\\(\S+)\s")


def _names(text):
    """Verilog text with each escaped identifier replaced by its plain name."""
    return ESCAPED.sub(lambda match: match.group(1) + " ", text + " ")


def read_netlist(path):
    """{instance: (cell, {pin: net})} of the flat routed netlist."""
    try:
        with open(path) as handle:
            text = _names(handle.read())
    except OSError as error:
        raise PathError(f"{path}: {error.strerror}") from None
    body = re.search(r"\bmodule\s+\w+\s*\(.*?\);(.*)\bendmodule", text, re.S)
    if not body:
        raise PathError(f"{path}: no module")
    instances = {}
    for match in re.finditer(r"^\s*(\w+)\s+(\S+)\s*\((.*?)\);", body.group(1), re.S | re.M):
        cell, name, ports = match.groups()
        if cell in ("input", "output", "wire", "inout", "assign"):
            continue
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*(\S*?)\s*\)", ports))
        if not pins:
            raise PathError(f"{path}: instance {name} of {cell} has no pin")
        instances[name] = (cell, pins)
    if not instances:
        raise PathError(f"{path}: no instance")
    return instances


def loads_of(instances, net, outputs):
    """(instance, pin) of every input pin on a net; outputs holds each cell's output pins."""
    return [(name, pin) for name, (cell, pins) in instances.items() for pin, other in pins.items()
            if other == net and pin not in outputs.get(cell, ())]


# LIBERTY (functions and pin capacitances, all that the evaluation and the Elmore sum need)
def _block(text, start):
    """The text between the brace at start and its partner."""
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:index]
    raise PathError("unbalanced braces in a Liberty file")


def read_liberty(path):
    """{cell: {pin: {"direction", "capacitance", "function"}}} of a Liberty file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PathError(f"{path}: {error.strerror}") from None
    cells = {}
    for match in re.finditer(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text):
        body = _block(text, match.end() - 1)
        pins = {}
        for pin in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body):
            inner = _block(body, pin.end() - 1)
            top = re.sub(r"\{[^{}]*\}", "", re.sub(r"\{[^{}]*\{[^{}]*\}[^{}]*\}", "", inner))
            entry = {}
            for key in ("direction", "capacitance", "function"):
                found = re.search(rf"\b{key}\s*:\s*\"?([^;\"]+)\"?\s*;", top)
                if found:
                    entry[key] = found.group(1).strip()
            if "capacitance" in entry:
                entry["capacitance"] = float(entry["capacitance"])
            pins[pin.group(1)] = entry
        cells[match.group(1)] = pins
    if not cells:
        raise PathError(f"{path}: no cell")
    return cells


def pin_cap(library, cell, pin):
    """Input capacitance (F) of a cell's pin from the Liberty."""
    value = library.get(cell, {}).get(pin, {}).get("capacitance")
    if value is None:
        raise PathError(f"the Liberty gives no capacitance of {cell} pin {pin}")
    return value * 1e-12


def outputs_of(library):
    return {cell: [pin for pin, entry in pins.items() if entry.get("direction") == "output"]
            for cell, pins in library.items()}


TOKEN = re.compile(r"\s*(\w+|[!&|^()*+'])")


def evaluate_function(function, values):
    """The value (0 or 1) of a Liberty function of the given pin values."""
    tokens, position = [], 0
    text = function.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise PathError(f"cannot read the function {function!r}")
        tokens.append(match.group(1))
        position = match.end()
    tokens.append(None)
    index = 0

    def peek():
        return tokens[index]

    def take():
        nonlocal index
        index += 1
        return tokens[index - 1]

    def primary():
        token = take()
        if token == "!":
            value = 1 - primary()
        elif token == "(":
            value = either()
            if take() != ")":
                raise PathError(f"unbalanced parentheses in {function!r}")
        elif token in ("0", "1"):
            value = int(token)
        elif token is not None and re.fullmatch(r"\w+", token):
            if token not in values:
                raise PathError(f"{function!r} names {token}, which has no value")
            value = values[token]
        else:
            raise PathError(f"cannot read the function {function!r}")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def both():
        value = primary()
        while peek() in ("&", "*") or (peek() is not None and (re.fullmatch(r"\w+", peek()) or peek() in ("!", "("))):
            if peek() in ("&", "*"):
                take()
            value &= primary()
        return value

    def parity():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either():
        value = parity()
        while peek() in ("|", "+"):
            take()
            value |= parity()
        return value

    result = either()
    if peek() is not None:
        raise PathError(f"cannot read the function {function!r}")
    return result


REGISTER = re.compile(r"^(a_q|b_q|sel_q)\[(\d+)\]\$_DFF")


def evaluate(instances, library, a, b, sel):
    """The logic value of every net driven by a cell, with the registers holding a, b and sel."""
    held = {"a_q": a, "b_q": b, "sel_q": sel}
    values = {}
    for name, (cell, pins) in instances.items():
        match = REGISTER.match(name)
        if match and "Q" in pins:
            values[pins["Q"]] = (held[match.group(1)] >> int(match.group(2))) & 1
    pending = {name: entry for name, entry in instances.items() if not (REGISTER.match(name) and "Q" in entry[1])}
    progress = True
    while progress:
        progress = False
        for name, (cell, pins) in list(pending.items()):
            if cell not in library:
                pending.pop(name)
                continue
            inputs = [pin for pin, entry in library[cell].items() if entry.get("direction") == "input" and pin in pins]
            # an output whose function names more than the cell's inputs is a state (a flip-flop)
            outputs = {pin: entry["function"] for pin, entry in library[cell].items()
                       if entry.get("direction") == "output" and "function" in entry and pin in pins
                       and set(re.findall(r"[A-Za-z_]\w*", entry["function"])) <= set(inputs)}
            if not outputs or any(pins[pin] not in values for pin in inputs):
                if not outputs:
                    pending.pop(name)
                continue
            given = {pin: values[pins[pin]] for pin in inputs}
            for pin, function in outputs.items():
                values[pins[pin]] = evaluate_function(function, given)
            pending.pop(name)
            progress = True
    return values


# SPEF
def read_spef(path):
    """{net: {"total", "conns", "caps", "res"}} of a SPEF, in farads and ohms, names unescaped.

    Nodes are "instance:pin", "net:index" or a port name. A coupling capacitor lists its two nodes
    in either order, one of them of the net it stands under (node_caps sorts them out).
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PathError(f"{path}: {error.strerror}") from None
    units = {"C": None, "R": None}
    scale = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "OHM": 1.0, "KOHM": 1e3}
    names, nets, net, section = {}, {}, None, None

    def name_of(word):
        word = re.sub(r"\\(.)", r"\1", word)
        head, colon, tail = word.partition(":")
        head = names.get(head, head)
        return f"{head}:{tail}" if colon else head

    for number, raw in enumerate(lines, 1):
        words = raw.split()
        if not words or words[0].startswith("//"):
            continue
        where = f"{path}:{number}"
        if words[0] in ("*C_UNIT", "*R_UNIT"):
            if len(words) != 3 or words[2].upper() not in scale:
                raise PathError(f"{where}: cannot read {raw.strip()!r}")
            units[words[0][1]] = float(words[1]) * scale[words[2].upper()]
        elif words[0] == "*NAME_MAP":
            section = "names"
        elif section == "names" and re.fullmatch(r"\*\d+", words[0]):
            if len(words) != 2:
                raise PathError(f"{where}: cannot read {raw.strip()!r}")
            names[words[0]] = re.sub(r"\\(.)", r"\1", words[1])
        elif words[0] == "*D_NET":
            if len(words) != 3 or None in units.values():
                raise PathError(f"{where}: cannot read {raw.strip()!r} (or no *C_UNIT and *R_UNIT before it)")
            net = name_of(words[1])
            nets[net] = {"total": float(words[2]) * units["C"], "conns": [], "caps": [], "res": []}
            section = "net"
        elif words[0] in ("*CONN", "*CAP", "*RES") and net is not None:
            section = words[0][1:].lower()
        elif words[0] == "*END":
            net, section = None, None
        elif section == "conn":
            if words[0] not in ("*I", "*P") or len(words) < 3:
                raise PathError(f"{where}: cannot read {raw.strip()!r}")
            nets[net]["conns"].append((name_of(words[1]), words[2]))
        elif section == "cap":
            try:
                if len(words) == 3:
                    nets[net]["caps"].append((name_of(words[1]), None, float(words[2]) * units["C"]))
                elif len(words) == 4:
                    nets[net]["caps"].append((name_of(words[1]), name_of(words[2]), float(words[3]) * units["C"]))
                else:
                    raise ValueError
            except ValueError:
                raise PathError(f"{where}: cannot read {raw.strip()!r}") from None
        elif section == "res":
            try:
                if len(words) != 4:
                    raise ValueError
                nets[net]["res"].append((name_of(words[1]), name_of(words[2]), float(words[3]) * units["R"]))
            except ValueError:
                raise PathError(f"{where}: cannot read {raw.strip()!r}") from None
        elif section in ("net",):
            raise PathError(f"{where}: cannot read {raw.strip()!r}")
    if not nets:
        raise PathError(f"{path}: no *D_NET")
    return nets


def net_nodes(name, net):
    """The nodes of a SPEF net: its connections, its own numbered nodes and its resistors' ends."""
    nodes = {node for node, _ in net["conns"]}
    nodes |= {end for first, second, _ in net["res"] for end in (first, second)}
    nodes |= {node for node, other, _ in net["caps"] if other is None or node.startswith(name + ":")}
    nodes |= {other for _, other, _ in net["caps"] if other is not None and other.startswith(name + ":")}
    return nodes


def node_caps(spef, name):
    """Capacitance to ground at each node of a SPEF net.

    A coupling capacitor counts as grounded at this net's end, wherever the SPEF lists it, as
    OpenSTA reads it with its coupling reduction factor of 1.
    """
    nodes = net_nodes(name, spef[name])
    caps = {}
    for other_name, other in spef.items():
        for first, second, value in other["caps"]:
            if second is None:
                if other_name == name:
                    caps[first] = caps.get(first, 0.0) + value
                continue
            for node in (first, second):
                if node in nodes:
                    caps[node] = caps.get(node, 0.0) + value
    return caps


def elmore(spef, name, driver, sink, pin_caps):
    """Elmore delay (s) of a SPEF net from its driver node to a sink node.

    The net is taken as a tree from the driver; pin_caps adds the input capacitance of the pins
    on it. Each resistor on the way to the sink counts with all capacitance beyond it.
    """
    if name not in spef:
        raise PathError(f"the SPEF has no net {name}")
    net = spef[name]
    caps = node_caps(spef, name)
    for node, value in pin_caps.items():
        caps[node] = caps.get(node, 0.0) + value
    links = {}
    for first, second, value in net["res"]:
        links.setdefault(first, []).append((second, value))
        links.setdefault(second, []).append((first, value))
    if driver not in links and driver != sink:
        raise PathError(f"the net has no resistor at its driver {driver}")
    parent, order, stack = {driver: (None, 0.0)}, [], [driver]
    while stack:
        node = stack.pop()
        order.append(node)
        for other, value in links.get(node, ()):
            if other not in parent:
                parent[other] = (node, value)
                stack.append(other)
    if sink not in parent:
        raise PathError(f"{sink} is not joined to {driver} by the net's resistors")
    beyond = {node: caps.get(node, 0.0) for node in order}
    for node in reversed(order):
        up, _ = parent[node]
        if up is not None:
            beyond[up] += beyond[node]
    delay, node = 0.0, sink
    while parent[node][0] is not None:
        up, value = parent[node]
        delay += value * beyond[node]
        node = up
    return delay


# STA
def chain(instances, sel=SEL):
    """The eight cells of the chosen adder, bit 0 first."""
    found = {}
    for name, (cell, _) in instances.items():
        match = re.match(rf"adders\[{sel}\]\.built\.u_rca8\.(?:bit0_\w+|bits\[(\d)\]\.\w+)\.u_cell\.", name)
        if match and cell.startswith("amble_"):
            found[int(match.group(1) or 0)] = name
    if sorted(found) != list(range(8)):
        raise PathError(f"the netlist holds the cells of bits {sorted(found)} of adder {sel}, not 0 to 7")
    return [found[bit] for bit in range(8)]


def register(instances, kind, bit):
    for name in instances:
        if re.match(rf"^{kind}\[{bit}\]\$_DFF", name):
            return name
    raise PathError(f"no {kind}[{bit}] flip-flop in the netlist")


def sta_script(corner, paths, instances, sel=SEL):
    cells = chain(instances, sel)
    launch, capture = register(instances, "a_q", 0), register(instances, "result", 7)
    lines = [f"read_liberty {paths['kit_lib']}", f"read_liberty {paths['our_lib']}",
             f"read_verilog {paths['netlist']}", "link_design adder_bank", f"read_sdc {paths['sdc']}",
             f"read_spef {paths['spef']}"]
    # every other register held, as in the deck
    for kind, value in (("a_q", A_AFTER), ("b_q", B_HELD), ("sel_q", sel)):
        for bit in range(3 if kind == "sel_q" else 8):
            if kind == "a_q" and bit == 0:
                continue
            lines.append(f"set_case_analysis {(value >> bit) & 1} [get_pins {{{register(instances, kind, bit)}/Q}}]")
    through = [f"-rise_through [get_pins {{{launch}/Q}}]"]
    through += [f"-rise_through [get_pins {{{cell}/CO}}]" for cell in cells[:7]]
    through.append(f"-fall_through [get_pins {{{cells[7]}/S}}]")
    lines.append(f"report_checks -path_delay max -from [get_pins {{{launch}/CLK}}] {' '.join(through)} "
                 f"-to [get_pins {{{capture}/D}}] -format full_clock_expanded -fields {{slew cap input_pins}} -digits 5")
    return "\n".join(lines) + "\n"


STA_LINE = re.compile(r"^\s*(?:(\S+)\s+)?(\S+)\s+(\S+)\s+(\S+)\s+([\^v])\s+(\S+)\s+\((\w+)\)\s*$")


def read_sta(text):
    """Pins of the reported data path: (pin, edge, slew s, arrival s, cell), from the launch's CLK on."""
    points, started = [], False
    for line in text.splitlines():
        if "data arrival time" in line:
            break
        match = STA_LINE.match(line)
        if not match:
            continue
        _cap, slew, _delay, arrival, edge, pin, cell = match.groups()
        if pin.endswith("/CLK"):
            started = True
            points = []
        if started:
            try:
                points.append((pin, "rise" if edge == "^" else "fall", float(slew) * 1e-9, float(arrival) * 1e-9, cell))
            except ValueError:
                raise PathError(f"cannot read the OpenSTA line {line.strip()!r}") from None
    if len(points) < 3:
        raise PathError("the OpenSTA report holds no data path from a CLK pin")
    return points


def run_sta(corner, paths, instances, folder):
    os.makedirs(folder, exist_ok=True)
    script = os.path.join(folder, "sta.tcl")
    with open(script, "w") as handle:
        handle.write(sta_script(corner, paths, instances))
    run = subprocess.run(["sta", "-no_init", "-exit", script], capture_output=True, text=True, timeout=600)
    with open(os.path.join(folder, "sta.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^Error", run.stdout + run.stderr, re.M):
        raise PathError(f"{folder}/sta.log: OpenSTA failed")
    return read_sta(run.stdout)


# THE DECK
def spice_node(name):
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name)


def stages(points):
    """The path's cells in order: (instance, cell, input pin point, output pin point)."""
    found = []
    for first, second in zip(points, points[1:]):
        a, b = first[0].rsplit("/", 1)[0], second[0].rsplit("/", 1)[0]
        if a == b:
            found.append((a, first[4], first, second))
    if not found:
        raise PathError("the path has no cell")
    return found


def side_masked(function, path_pin, side_pin, given):
    """True when a cell's output function does not depend on the side input, whatever the path
    input, with the other inputs as given. A cell without a function is never taken as masked."""
    if function is None:
        return False
    for value in (0, 1):
        values = dict(given, **{path_pin: value})
        if len({evaluate_function(function, dict(values, **{side_pin: side})) for side in (0, 1)}) != 1:
            return False
    return True


def path_nets(path_cells, instances, spef):
    """The nets of the path: each cell's output net on it, from the launching Q on."""
    nets = []
    for name, _cell, _into, out in path_cells:
        pin = out[0].rsplit("/", 1)[1]
        if name not in instances or pin not in instances[name][1]:
            raise PathError(f"the netlist has no pin {out[0]} of the path")
        nets.append(instances[name][1][pin])
    for net in nets:
        if net not in spef:
            raise PathError(f"the SPEF has no net {net} of the path")
    return nets


def deck(corner, points, instances, library, spef, ports, vdd):
    """The ngspice deck of the path at one corner, and the measures it makes."""
    outputs = outputs_of(library)
    before = evaluate(instances, library, A_BEFORE, B_HELD, SEL)
    after = evaluate(instances, library, A_AFTER, B_HELD, SEL)
    path_cells = stages(points)
    launch = points[0][0].rsplit("/", 1)[0]
    capture = points[-1][0].rsplit("/", 1)[0]
    on_path = {name for name, *_ in path_cells} | {launch, capture}
    nets = path_nets(path_cells, instances, spef)
    lines = [f"* Carry path of the routed block at {corner['name']}, generated by python -m amble_carry.carry_path; "
             "do not edit.",
             f".lib cornerMOSlv.lib mos_{corner['process']}",
             f".include {ports['__kit__']}"]
    lines += [f".include {path}" for path in sorted(ports["__ours__"])]
    lines += [f".temp {corner['temp']}", f"vdd vdd 0 {vdd}", "vss vss 0 0",
              "vhigh high 0 {}".format(vdd)]
    clock = points[0]
    ramp = clock[2] / SLEW_SPAN
    start = 1e-9
    lines.append(f"vclk clk 0 pwl(0 0 {start:.6g} 0 {start + ramp:.6g} {vdd})")
    lines.append(f"vrst rst 0 pwl(0 0 0.2n 0 0.25n {vdd})")

    def node_of_pin(name, pin):
        net = instances[name][1][pin]
        if net in nets:
            return spice_node(f"{name}:{pin}")
        return None

    # the wires: every SPEF resistor and capacitor of the path's nets
    for index, net in enumerate(nets):
        entry = spef[net]
        nodes = net_nodes(net, entry)
        for name, pin in loads_of(instances, net, outputs):
            if f"{name}:{pin}" not in nodes:
                raise PathError(f"the SPEF net {net} has no node for the pin {name}/{pin}")
        for number, (first, second, value) in enumerate(entry["res"]):
            lines.append(f"r{index}_{number} {spice_node(first)} {spice_node(second)} {value:.6g}")
        for number, (node, value) in enumerate(sorted(node_caps(spef, net).items())):
            if value > 0:
                lines.append(f"c{index}_{number} {spice_node(node)} 0 {value:.6g}")
    through = {name: (into[0].rsplit("/", 1)[1], out[0].rsplit("/", 1)[1]) for name, _cell, into, out in path_cells}

    def masked(name, pin):
        cell, pins = instances[name]
        path_pin, output = through[name]
        given = {other: before.get(net, 0) for other, net in pins.items()
                 if library[cell].get(other, {}).get("direction") == "input"}
        return side_masked(library[cell][output].get("function"), path_pin, pin, given)

    def level(net, name, pin):
        if net not in before:
            raise PathError(f"{name}/{pin}: net {net} has no logic value")
        if before[net] != after[net] and name in through and not masked(name, pin):
            raise PathError(f"{name}/{pin}: side input {net} changes with A and reaches the output, so the "
                            "path is not held")
        return "vdd" if before[net] else "vss"

    # the cells: those of the path, and every other cell with an input on a net of the path
    loads = {name for net in nets for name, _pin in loads_of(instances, net, outputs)}
    for name in sorted(on_path | loads):
        cell, pins = instances[name]
        if cell not in ports:
            raise PathError(f"no SPICE netlist for {cell}")
        nodes = []
        for port in ports[cell]:
            if port == "VDD":
                nodes.append("vdd")
            elif port == "VSS":
                nodes.append("vss")
            elif name == launch and port == "CLK":
                nodes.append("clk")
            elif name == launch and port == "D":
                nodes.append("high")
            elif name in (launch, capture) and port == "RESET_B":
                nodes.append("rst")
            elif port == "CLK":
                nodes.append("vss")       # a flip-flop other than the launching one holds
            elif port not in pins:
                raise PathError(f"{name}: port {port} of {cell} is not connected")
            else:
                net = pins[port]
                on_net = node_of_pin(name, port)
                if on_net:
                    nodes.append(on_net)
                elif port in outputs.get(cell, ()):
                    nodes.append(spice_node(f"{name}:{port}"))
                else:
                    nodes.append(level(net, name, port))
        lines.append(f"x{spice_node(name)[2:]} {' '.join(nodes)} {cell}")
    # outputs of path cells that leave the path carry their net's capacitance and loads
    for name, cell, _into, out in path_cells:
        for pin in outputs.get(cell, ()):
            net = instances[name][1].get(pin)
            if net is None or net in nets:
                continue
            if not net:
                continue                  # an output left open in the netlist
            if net not in spef:
                raise PathError(f"the SPEF has no net {net} at {name}/{pin}")
            load = spef[net]["total"] + sum(pin_cap(library, instances[other][0], other_pin)
                                            for other, other_pin in loads_of(instances, net, outputs))
            lines.append(f"c_{spice_node(name)[2:]}_{pin} {spice_node(f'{name}:{pin}')} 0 {load:.6g}")
    # measures: each pin of the path at VDD/2 on its edge, after the launching edge
    names = []
    for index, (pin, edge, _slew, _arrival, _cell) in enumerate(points):
        name, port = pin.rsplit("/", 1)
        node = "clk" if (name == launch and port == "CLK") else spice_node(f"{name}:{port}")
        names.append(f"t{index}")
        lines.append(f".meas tran t{index} when v({node})={vdd / 2:.6g} {edge}=1 td={start:.6g}")
    # twice OpenSTA's path delay and 1 ns more leaves room for a slower ngspice path
    stop = start + 2 * (points[-1][3] - points[0][3]) + 1e-9
    lines += [f".tran 1p {stop:.6g}", ".end", ""]
    return "\n".join(lines), names


def spice_ports(cells):
    kit = tech.kit_path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    ports = kit_ports(kit)
    ours = []
    for cell in cells:
        path = os.path.abspath(os.path.join("build", "extracted", cell + ".spice"))
        if not os.path.isfile(path):
            raise PathError(f"{path}: no extracted netlist (run make extract)")
        ports.update(kit_ports(path))
        ours.append(path)
    ports["__kit__"] = kit
    ports["__ours__"] = ours
    return ports


# COMPARISON
def compare(points, times):
    """Path and stage figures of OpenSTA and ngspice.

    points are OpenSTA's (pin, edge, slew, arrival, cell) and times ngspice's crossing at each of
    them. A stage runs from one cell's input pin to the next cell's input pin (or the capturing D);
    the first stage is the launching flip-flop from CLK.
    """
    if len(points) != len(times) or len(points) < 3:
        raise PathError("the path and its measures do not match")
    # the points alternate: CLK, Q, then (input, output) of each cell, then the capturing D
    marks = [0] + list(range(2, len(points), 2))
    if marks[-1] != len(points) - 1:
        raise PathError("the path does not end on an input pin")
    stages_found = []
    for first, second in zip(marks, marks[1:]):
        sta = points[second][3] - points[first][3]
        ngspice = times[second] - times[first]
        stages_found.append({"from": points[first][0], "to": points[second][0], "sta_ps": sta * 1e12,
                             "ngspice_ps": ngspice * 1e12})
    total = {"sta_ps": (points[-1][3] - points[0][3]) * 1e12, "ngspice_ps": (times[-1] - times[0]) * 1e12}
    return total, stages_found


def difference(entry):
    """OpenSTA's delay less ngspice's, over ngspice's."""
    if entry["ngspice_ps"] <= 0:
        raise PathError(f"ngspice gives a delay of {entry['ngspice_ps']} ps")
    return (entry["sta_ps"] - entry["ngspice_ps"]) / entry["ngspice_ps"]


def misses(total, stages_found, path_limit=PATH_LIMIT, stage_limit=STAGE_LIMIT):
    found = []
    if abs(difference(total)) > path_limit:
        found.append(f"path: OpenSTA {total['sta_ps']:.1f} ps, ngspice {total['ngspice_ps']:.1f} ps, "
                     f"{difference(total) * 100:+.1f}% past {path_limit * 100:.0f}%")
    for entry in stages_found:
        if abs(difference(entry)) > stage_limit:
            found.append(f"stage {entry['from']} to {entry['to']}: OpenSTA {entry['sta_ps']:.1f} ps, ngspice "
                         f"{entry['ngspice_ps']:.1f} ps, {difference(entry) * 100:+.1f}% past {stage_limit * 100:.0f}%")
    return found


# RUN
def block_paths(corner):
    paths = {
        "netlist": os.path.join(BLOCK, "6_final.v"),
        "sdc": os.path.join(BLOCK, "6_final.sdc"),
        "spef": os.path.join(BLOCK, "6_final.spef"),
        "kit_lib": tech.kit_path("libs.ref", "sg13g2_stdcell", "lib", corner["kit_lib"]),
        "our_lib": os.path.join("build", "lib", f"amble_carry_{corner['name']}.lib"),
    }
    for key, path in paths.items():
        if not os.path.isfile(path):
            raise PathError(f"{path}: missing (run make block and make lib)")
    return paths


def run_corner(key, instances):
    corner = CORNERS[key]
    paths = block_paths(corner)
    folder = os.path.join(OUT, key)
    points = run_sta(corner, paths, instances, folder)
    library = read_liberty(paths["kit_lib"])
    library.update(read_liberty(paths["our_lib"]))
    spef = read_spef(paths["spef"])
    cells = sorted({instances[name][0] for name in instances if instances[name][0].startswith("amble_")})
    ports = spice_ports(cells)
    text, names = deck(corner, points, instances, library, spef, ports, corner["vdd"])
    output = spice.run(folder, text)
    values = spice.measures(output.text, names, f"{folder}/ngspice.out")
    times = [values[name] for name in names]
    total, stages_found = compare(points, times)
    # the Elmore cross-check: the launching flip-flop's Q net to the first cell of the chain
    net_name = instances[points[1][0].rsplit("/", 1)[0]][1]["Q"]
    outputs = outputs_of(library)
    pin_caps = {f"{name}:{pin}": pin_cap(library, instances[name][0], pin)
                for name, pin in loads_of(instances, net_name, outputs)}
    driver, sink = (":".join(points[index][0].rsplit("/", 1)) for index in (1, 2))
    wire = {"net": net_name, "from": points[1][0], "to": points[2][0],
            "elmore_ps": elmore(spef, net_name, driver, sink, pin_caps) * 1e12,
            "sta_ps": (points[2][3] - points[1][3]) * 1e12,
            "ngspice_ps": (times[2] - times[1]) * 1e12}
    return {"corner": corner["name"], "total": total, "stages": stages_found, "wire": wire,
            "misses": misses(total, stages_found), "seconds": round(output.seconds, 1)}


def short(pin):
    """A pin of the path as the doc names it: bit N of the adder, or the instance, with the pin."""
    name, port = pin.rsplit("/", 1)
    match = re.match(r"adders\[(\d)\]\.built\.u_rca8\.(?:bit0_\w+|bits\[(\d)\]\.\w+)\.u_cell\.", name)
    if match:
        return f"sel {match.group(1)} bit {match.group(2) or 0} {port}"
    return pin


def doc(report, out):
    from .rst import list_table
    lines = [f".. Generated by amble_carry.carry_path from {REPORT}; do not edit.", "",
             f"Figures from the {report['run']} of ``python -m amble_carry.carry_path run``. "
             "Delays are from VDD/2 of one pin to VDD/2 of the next on the edges that OpenSTA reports; a stage "
             "runs from a cell's input pin to the next cell's input pin, so it holds the cell and the wire "
             "after it; the first stage is the launching flip-flop from its CLK pin. The difference is OpenSTA's "
             "delay less ngspice's, over ngspice's; the limits are 10% of it on the path and 15% on each stage.", ""]
    for entry in report["corners"]:
        title = entry["corner"]
        lines += [title, "~" * len(title), ""]
        rows = [(f"{short(stage['from'])} to {short(stage['to'])}", f"{stage['sta_ps']:.1f}", f"{stage['ngspice_ps']:.1f}",
                 f"{difference(stage) * 100:+.1f}") for stage in entry["stages"]]
        rows.append(("path", f"{entry['total']['sta_ps']:.1f}", f"{entry['total']['ngspice_ps']:.1f}",
                     f"{difference(entry['total']) * 100:+.1f}"))
        lines += list_table(("from, to", "OpenSTA (ps)", "ngspice (ps)", "difference (%)"), rows)
        wire = entry["wire"]
        lines += ["", f"Wire {short(wire['from'])} to {short(wire['to'])} (net {wire['net']}): Elmore {wire['elmore_ps']:.2f} ps "
                      f"from the SPEF, OpenSTA {wire['sta_ps']:.2f} ps, ngspice {wire['ngspice_ps']:.2f} ps.", ""]
        if entry["misses"]:
            lines += ["Misses:", ""] + [f"* {miss}" for miss in entry["misses"]] + [""]
    with open(out, "w") as handle:
        handle.write("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m amble_carry.carry_path")
    parser.add_argument("action", choices=("run", "check", "doc"))
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--out", default=os.path.join("doc", "carry_path.rst"))
    args = parser.parse_args(argv)
    try:
        if args.action == "run":
            instances = read_netlist(os.path.join(BLOCK, "6_final.v"))
            corners = [run_corner(key, instances) for key in CORNERS]
            write_report(args.report, {"corners": corners})
            for entry in corners:
                print(f"carry_path: {entry['corner']}: OpenSTA {entry['total']['sta_ps']:.1f} ps, ngspice "
                      f"{entry['total']['ngspice_ps']:.1f} ps over {len(entry['stages'])} stages")
                for miss in entry["misses"]:
                    print(f"carry_path: miss at {entry['corner']}: {miss}")
            return 0
        report = read_report(args.report)
        if args.action == "doc":
            doc(report, args.out)
            return 0
        found = [miss for entry in report["corners"] for miss in entry["misses"]]
        for miss in found:
            print(f"carry_path: {miss}", file=sys.stderr)
        return 1 if found else 0
    except (PathError, spice.SpiceError, KeyError, ValueError) as error:
        print(f"carry_path: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
