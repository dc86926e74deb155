import os
import re
from dataclasses import dataclass, field

import klayout.db as db

from .. import tech
from . import primitives

CELLS = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "cells")


def diagram_path(cell, folder=CELLS):
    return os.path.join(folder, cell + ".stick")
SUPPLIES = ("VDD", "VSS")
DEFAULT_CONTACTS = {"n": ("t0",), "p": ("t7",)}


class StickError(Exception):
    pass


@dataclass
class Node:
    net: str
    contacts: tuple          # track names, empty for a node without contacts


@dataclass
class Island:
    nodes: dict              # row -> [Node]
    gates: dict              # row -> [net]
    gap: float               # Activ space before this island


@dataclass
class Pad:
    gate: int
    track: str
    shift: float             # contact centre from the gate centre (um)
    rows: str                # "np", "n" or "p"
    narrow: bool
    line: int


@dataclass
class Wire:
    net: str
    vertical: bool
    at: str
    start: str
    end: str
    wide: bool
    line: int


@dataclass
class Pin:
    net: str
    at: str                  # x of a vertical pin; for a horizontal pin its lower edge
    start: str               # y0 of a vertical pin; for a horizontal pin its upper edge
    end: str                 # y1 of a vertical pin
    wide: bool
    line: int
    horizontal: bool = False
    x0: str = ""             # ends of a horizontal pin
    x1: str = ""
    width: float = 0.0       # a wide vertical pin's width, when not the 0.26 um strip


@dataclass
class Diagram:
    name: str
    path: str
    sites: int = 0
    width: dict = field(default_factory=lambda: {"n": tech.NMOS_WIDTH, "p": tech.PMOS_WIDTH})
    gate_width: dict = field(default_factory=dict)     # (row, gate) -> width
    bridges: list = field(default_factory=list)
    jumpers: list = field(default_factory=list)          # (net, height, x0, x1, line) in Metal2
    islands: list = field(default_factory=list)
    align: tuple = ("d0", "k1")
    spaces: dict = field(default_factory=dict)
    ends: dict = field(default_factory=dict)            # gate -> (Activ edge to gate edge, line)
    pads: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    pins: list = field(default_factory=list)


# PARSER
def load(path):
    if not os.path.isfile(path):
        raise StickError(f"{path}: no such stick file")
    with open(path) as handle:
        return parse(handle.read(), path)


def parse(text, path="<stick>"):
    diagram = Diagram(name="", path=path)
    rows = {}

    def fail(number, message):
        raise StickError(f"{path}:{number}: {message}")

    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        keyword = words[0]
        if keyword == "cell" and len(words) == 2:
            diagram.name = words[1]
        elif keyword == "sites" and len(words) == 2 and words[1].isdigit():
            diagram.sites = int(words[1])
        elif keyword in ("wn", "wp") and len(words) >= 2:
            width = _number(words[1], number, fail)
            if len(words) == 2:
                diagram.width[keyword[1]] = width
            for word in words[2:]:
                if not re.fullmatch(r"g\d+", word):
                    fail(number, f"{word!r} is not a gate")
                diagram.gate_width[(keyword[1], int(word[1:]))] = width
        elif keyword == "jumper" and len(words) == 5:
            if not Y_PLACE.fullmatch(words[2]) or not all(X_PLACE.fullmatch(word) for word in words[3:]):
                fail(number, f"cannot read the places of {line!r}")
            diagram.jumpers.append((words[1], words[2], words[3], words[4], number))
        elif keyword == "bridge" and len(words) == 4 and all(re.fullmatch(r"g\d+", w) for w in words[1:3]):
            if not Y_PLACE.fullmatch(words[3]):
                fail(number, f"cannot read the place {words[3]!r}")
            diagram.bridges.append((int(words[1][1:]), int(words[2][1:]), words[3], number))
        elif keyword in ("n:", "p:"):
            if keyword[0] in rows:
                fail(number, f"row {keyword} given twice")
            rows[keyword[0]] = (words[1:], number)
        elif keyword == "align" and len(words) == 3:
            for word in words[1:]:
                if not X_PLACE.fullmatch(word):
                    fail(number, f"cannot read the place {word!r}")
            diagram.align = (words[1], words[2])
        elif keyword == "space" and len(words) == 3 and re.fullmatch(r"g\d+", words[1]):
            diagram.spaces[int(words[1][1:])] = (_number(words[2], number, fail), number)
        elif keyword == "end" and len(words) == 3 and re.fullmatch(r"g\d+", words[1]):
            diagram.ends[int(words[1][1:])] = (_number(words[2], number, fail), number)
        elif keyword == "gate" and 3 <= len(words) <= 6:
            diagram.pads.append(_pad(words, number, fail))
        elif keyword == "wire" and len(words) in (6, 7) and words[2] in ("h", "v"):
            if len(words) == 7 and words[6] != "wide":
                fail(number, f"unknown wire option {words[6]!r}")
            diagram.wires.append(Wire(words[1], words[2] == "v", words[3], words[4], words[5],
                                      len(words) == 7, number))
        elif keyword == "pin" and len(words) == 7 and words[2] == "h":
            diagram.pins.append(Pin(words[1], words[3], words[4], "", False, number, True, words[5], words[6]))
        elif keyword == "pin" and len(words) in (5, 6):
            pin = Pin(words[1], words[2], words[3], words[4], len(words) == 6, number)
            if len(words) == 6 and words[5] != "wide":
                if not re.fullmatch(r"\d*\.\d+", words[5]):
                    fail(number, f"unknown pin option {words[5]!r}")
                pin.width = _number(words[5], number, fail)
                if pin.width < tech.STRIP_WIDTH - 1e-6:
                    fail(number, f"pin {words[1]} of {pin.width} um is narrower than a {tech.STRIP_WIDTH} um bar")
            diagram.pins.append(pin)
        else:
            fail(number, f"cannot read {line!r}")

    if not diagram.name:
        raise StickError(f"{path}: no cell line")
    for row in ("n", "p"):
        if row not in rows:
            raise StickError(f"{path}: no {row}: row")
    diagram.islands = _islands(rows, fail)
    _check_references(diagram, fail)
    return diagram


def _number(word, number, fail):
    try:
        return float(word)
    except ValueError:
        fail(number, f"{word!r} is not a number")


def _pad(words, number, fail):
    if not re.fullmatch(r"\d+", words[1]):
        fail(number, f"gate index {words[1]!r} is not a number")
    if words[2] not in tech.GATE_TRACKS:
        fail(number, f"gate contacts sit on {' or '.join(tech.GATE_TRACKS)}, not {words[2]!r}")
    shift, rows, narrow = 0, "np", False
    for option in words[3:]:
        if option in ("+", "-"):
            shift = tech.PAD_SHIFT if option == "+" else -tech.PAD_SHIFT
        elif re.fullmatch(r"[+-]\d*\.\d+", option):
            shift = float(option)
        elif option in ("n", "p"):
            rows = option
        elif option == "narrow":
            narrow = True
        else:
            fail(number, f"unknown gate option {option!r}")
    return Pad(int(words[1]), words[2], shift, rows, narrow, number)


def _node(word, row, number, fail):
    if word.startswith("~"):
        net = word[1:]
        if not net or net in SUPPLIES:
            fail(number, f"node {word!r}: only an inner node can go without contacts")
        return Node(net, ())
    net, _, tracks = word.partition("@")
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", net):
        fail(number, f"{word!r} is not a net name")
    contacts = tuple(tracks.split(",")) if tracks else DEFAULT_CONTACTS[row]
    for track in contacts:
        if track not in tech.CONTACT_TRACKS[row]:
            fail(number, f"node {word!r}: track {track!r} is not in the {row} row")
    return Node(net, contacts)


def _islands(rows, fail):
    split = {}
    for row, (words, number) in rows.items():
        islands, current, gap = [], [], tech.ACT_B
        for word in words + ["|"]:
            if word.startswith("|"):
                if len(current) < 3 or len(current) % 2 == 0:
                    fail(number, f"an island of the {row} row must alternate node and gate and end on a node")
                nodes = [_node(current[index], row, number, fail) for index in range(0, len(current), 2)]
                gates = current[1::2]
                islands.append((nodes, gates, gap))
                current = []
                gap = tech.ACT_B
                if len(word) > 1:
                    gap = max(gap, _number(word[1:], number, fail))
            else:
                current.append(word)
        split[row] = islands
    if len(split["n"]) != len(split["p"]):
        fail(rows["p"][1], "the n and p rows have different numbers of islands")
    islands = []
    for index, ((n_nodes, n_gates, gap), (p_nodes, p_gates, _)) in enumerate(zip(split["n"], split["p"])):
        if len(n_gates) != len(p_gates):
            fail(rows["p"][1], f"island {index} has {len(n_gates)} n gates and {len(p_gates)} p gates")
        islands.append(Island({"n": n_nodes, "p": p_nodes}, {"n": n_gates, "p": p_gates}, gap))
    return islands


X_PLACE = re.compile(r"[gdk]\d+([+-]\d*\.?\d+)?|-?\d*\.?\d+")
Y_PLACE = re.compile("|".join(tech.TRACKS) + r"|-?\d*\.?\d+")


def _check_references(diagram, fail):
    gates = sum(len(island.gates["n"]) for island in diagram.islands)
    for pad in diagram.pads:
        if pad.gate >= gates:
            fail(pad.line, f"gate {pad.gate} does not exist ({gates} gates)")
    for wire in diagram.wires + diagram.pins:
        if getattr(wire, "horizontal", False):
            words, kinds = (wire.at, wire.start, wire.x0, wire.x1), (Y_PLACE, Y_PLACE, X_PLACE, X_PLACE)
        else:
            vertical = getattr(wire, "vertical", True)
            words = (wire.at, wire.start, wire.end)
            kinds = (X_PLACE, Y_PLACE, Y_PLACE) if vertical else (Y_PLACE, X_PLACE, X_PLACE)
        for word, kind in zip(words, kinds):
            if not kind.fullmatch(word):
                what = "a place across" if kind is X_PLACE else "a track or height"
                fail(wire.line, f"{word!r} is not {what}")


# GEOMETRY
class Plan:
    """Places gates and nodes of a diagram in cell coordinates."""

    def __init__(self, diagram):
        self.diagram = diagram
        self.gate_x = []
        self.node_x = []
        self.islands = []    # first gate, last gate, first node, left Activ edge, end extensions
        half = tech.GAT_A / 2

        def extension(node_n, node_p):
            return tech.END_EXTENSION if node_n.contacts or node_p.contacts else tech.ACT_C

        right = None
        for island in diagram.islands:
            nodes_n, nodes_p = island.nodes["n"], island.nodes["p"]
            left = 0.0 if right is None else right + island.gap
            first_gate, first_node = len(self.gate_x), len(self.node_x)
            last_gate = first_gate + len(island.gates["n"]) - 1
            start_ext = self._end(first_gate, extension(nodes_n[0], nodes_p[0]))
            end_ext = self._end(last_gate, extension(nodes_n[-1], nodes_p[-1]))
            self.node_x.append(left + tech.CNT_C + tech.CNT_A / 2)
            x = left + start_ext + half
            for index in range(len(island.gates["n"])):
                if index:
                    contacted = bool(nodes_n[index].contacts or nodes_p[index].contacts)
                    least = tech.CONTACTED_PITCH if contacted else tech.UNCONTACTED_PITCH
                    asked, line = diagram.spaces.get(len(self.gate_x) - 1, (0, 0))
                    if asked and asked < least - 1e-6:
                        raise StickError(f"{diagram.path}:{line}: space after g{len(self.gate_x) - 1} of {asked} um "
                                         f"is under the {least} um pitch")
                    x += max(least, asked)
                    self.node_x.append(tech.snap((x + self.gate_x[-1]) / 2))
                self.gate_x.append(x)
            right = x + half + end_ext
            self.node_x.append(right - tech.CNT_C - tech.CNT_A / 2)
            self.islands.append((first_gate, len(self.gate_x) - 1, first_node, left, start_ext, end_ext))

        for gate, (_, line) in diagram.ends.items():
            if not any(gate in (first, last) for first, last, *_ in self.islands):
                raise StickError(f"{diagram.path}:{line}: g{gate} is not the first or last gate of an island")

        # shift everything so that the aligned place lands where asked
        self.gate_x = [round(x, 4) for x in self.gate_x]
        self.node_x = [round(x, 4) for x in self.node_x]
        place, target = diagram.align
        shift = self.x(target) - self.x(place)
        self.gate_x = [round(x + shift, 4) for x in self.gate_x]
        self.node_x = [round(x + shift, 4) for x in self.node_x]
        self.islands = [(a, b, c, round(left + shift, 4), s, e) for a, b, c, left, s, e in self.islands]
        self.right = round(right + shift, 4)

        least = self.right + tech.EDGE_MARGIN
        site = tech.dbu(tech.SITE_WIDTH)
        sites = diagram.sites or -(-tech.dbu(least) // site)
        self.width = round(sites * tech.SITE_WIDTH, 4)
        if self.islands[0][3] < tech.EDGE_MARGIN - 1e-6:
            raise StickError(f"{diagram.path}: the first Activ starts at x = {self.islands[0][3]} um, "
                             f"under {tech.EDGE_MARGIN} um from the cell's side")
        if least > self.width + 1e-6:
            raise StickError(f"{diagram.path}: the devices need {least:.3f} um, more than {sites} sites")

    def _end(self, gate, least):
        """Activ from the island's edge to the near edge of its first or last gate."""
        asked, line = self.diagram.ends.get(gate, (0, 0))
        if asked and asked < least - 1e-6:
            raise StickError(f"{self.diagram.path}:{line}: end of g{gate} of {asked} um is under the "
                             f"{least} um that its contacts need")
        return max(least, asked)

    def x(self, word):
        match = re.fullmatch(r"([gdk])(\d+)([+-]\d*\.?\d+)?", word)
        if not match:
            return float(word)
        kind, index, offset = match.group(1), int(match.group(2)), float(match.group(3) or 0)
        if kind == "k":
            return round(index * tech.PIN_PITCH + offset, 4)
        values = self.gate_x if kind == "g" else self.node_x
        if index >= len(values):
            raise StickError(f"{self.diagram.path}: {kind}{index} does not exist")
        return round(values[index] + offset, 4)

    @staticmethod
    def y(word):
        if word in tech.TRACKS:
            return tech.TRACKS[word]
        return float(word)

    def gate_width(self, row, index):
        return self.diagram.gate_width.get((row, index), self.diagram.width[row])

    def gate_nets(self, index):
        for island in self.diagram.islands:
            if index < len(island.gates["n"]):
                return island.gates["n"][index], island.gates["p"][index]
            index -= len(island.gates["n"])
        raise StickError(f"{self.diagram.path}: gate {index} does not exist")


# DRAWING
def draw(diagram, cell):
    plan = Plan(diagram)
    layout = cell.layout()
    half_wire = tech.WIRE_WIDTH / 2
    half_gate = tech.GAT_A / 2

    # RAILS AND TEMPLATE
    primitives.template(cell, plan.width)
    for net, y in (("VSS", 0.0), ("VDD", tech.ROW_HEIGHT)):
        part = layout.create_cell(f"{diagram.name}_rail_{net}")
        primitives.rail(part, net, plan.width)
        cell.insert(db.CellInstArray(part.cell_index(), db.Trans(0, tech.dbu(y))))

    # STACKS
    for island_index, island in enumerate(diagram.islands):
        first_gate, last_gate, first_node, left, start_ext, end_ext = plan.islands[island_index]
        gates = list(range(first_gate, last_gate + 1))
        for row in ("n", "p"):
            widths = [plan.gate_width(row, gate) for gate in gates]
            tallest = max(widths)
            bottom = tech.NMOS_BOTTOM if row == "n" else tech.PMOS_TOP - tallest
            nodes = island.nodes[row]
            contacts = [[round(tech.TRACKS[t] - bottom, 4) for t in node.contacts] for node in nodes]
            centres = [round(plan.gate_x[gate] - left, 4) for gate in gates]
            part = layout.create_cell(f"{diagram.name}_stack_{row}{island_index}")
            try:
                primitives.mos_stack(part, row, widths, centres, contacts, implants=False,
                                     align="bottom" if row == "n" else "top", ends=(start_ext, end_ext))
            except ValueError as error:
                raise StickError(f"{diagram.path}: island {island_index}, {row} row: {error}") from None
            cell.insert(db.CellInstArray(part.cell_index(), db.Trans(tech.dbu(left), tech.dbu(bottom))))

            # supply strips reach the rails
            for offset, node in enumerate(nodes):
                if node.net in SUPPLIES and node.contacts:
                    x = plan.node_x[first_node + offset]
                    ys = [tech.TRACKS[t] for t in node.contacts]
                    if node.net == "VSS":
                        primitives.add_box(cell, "Metal1", x - tech.STRIP_WIDTH / 2, 0,
                                           x + tech.STRIP_WIDTH / 2, min(ys))
                    else:
                        primitives.add_box(cell, "Metal1", x - tech.STRIP_WIDTH / 2, max(ys),
                                           x + tech.STRIP_WIDTH / 2, tech.ROW_HEIGHT)

    # GATE POLY AND CONTACTS
    pad_rows = {}
    for pad in diagram.pads:
        for row in pad.rows:
            pad_rows.setdefault((pad.gate, row), pad)
    # a bridge joins two whole gates of one net, and one of them carries the contact
    bridged = set()
    for first, second, _, line in diagram.bridges:
        nets = {plan.gate_nets(first), plan.gate_nets(second)}
        if len(nets) != 1 or len(set(next(iter(nets)))) != 1:
            raise StickError(f"{diagram.path}:{line}: bridge joins gates {first} and {second} of nets "
                             f"{sorted(nets)}, not one net")
        for gate, other in ((first, second), (second, first)):
            if any(pad.gate == other for pad in diagram.pads):
                bridged.add(gate)
    for index, x in enumerate(plan.gate_x):
        net_n, net_p = plan.gate_nets(index)
        n_top = tech.NMOS_BOTTOM + plan.gate_width("n", index)
        p_bottom = tech.PMOS_TOP - plan.gate_width("p", index)
        pad_n, pad_p = pad_rows.get((index, "n")), pad_rows.get((index, "p"))
        if pad_n is None and pad_p is None and index not in bridged:
            raise StickError(f"{diagram.path}: gate {index} ({net_n}) has no contact")
        if net_n == net_p:
            primitives.add_box(cell, "GatPoly", x - half_gate, n_top, x + half_gate, p_bottom)
            continue
        for row, pad in (("n", pad_n), ("p", pad_p)):
            if pad is None or pad.rows != row:
                raise StickError(f"{diagram.path}: gate {index} has {net_n} below and {net_p} above, "
                                 f"so it needs a separate {row} contact")
        primitives.add_box(cell, "GatPoly", x - half_gate, n_top, x + half_gate, tech.TRACKS[pad_n.track])
        primitives.add_box(cell, "GatPoly", x - half_gate, tech.TRACKS[pad_p.track], x + half_gate, p_bottom)
    for pad in diagram.pads:
        _gate_contact(cell, plan, pad)
    for first, second, track, line in diagram.bridges:
        y = plan.y(track)
        x0, x1 = sorted((plan.x(f"g{first}"), plan.x(f"g{second}")))
        primitives.add_box(cell, "GatPoly", x0 - half_gate, y - half_gate, x1 + half_gate, y + half_gate)

    # METAL1 WIRES
    for wire in diagram.wires:
        width = tech.STRIP_WIDTH if wire.wide else tech.WIRE_WIDTH
        if wire.vertical:
            x = plan.x(wire.at)
            y0, y1 = sorted((plan.y(wire.start), plan.y(wire.end)))
            primitives.add_box(cell, "Metal1", x - width / 2, y0 - half_wire, x + width / 2, y1 + half_wire)
        else:
            y = plan.y(wire.at)
            x0, x1 = sorted((plan.x(wire.start), plan.x(wire.end)))
            primitives.add_box(cell, "Metal1", x0 - half_wire, y - width / 2, x1 + half_wire, y + width / 2)

    # METAL2 JUMPERS (a Via1 with its Metal1 landing at each end, Metal2 between)
    for net, height, start, end, line in diagram.jumpers:
        y = plan.y(height)
        x0, x1 = sorted((plan.x(start), plan.x(end)))
        if x1 - x0 < tech.V1_A + tech.V1_B - 1e-6:
            raise StickError(f"{diagram.path}:{line}: jumper {net} from x = {x0} to {x1} um is shorter than "
                             f"two Via1 {tech.V1_A + tech.V1_B} um apart")
        for x in (x0, x1):
            primitives.via_row(cell, x, y, tech.V1_A, vertical=False)
        reach = tech.V1_A / 2 + tech.M2_C1
        primitives.add_box(cell, "Metal2", x0 - reach, y - tech.M2_A / 2, x1 + reach, y + tech.M2_A / 2)

    # PINS
    # Kit devices bring Metal1.pin and GatPoly.pin shapes of their own. They go before the cell's
    # pins are drawn, so that only labelled cell pins remain.
    flatten(cell, drop=tech.DEVICE_MARKERS)
    labelled = set()
    for pin in diagram.pins:
        # a net's second pin overlaps its first (a bar and its widening) and takes no second label
        _pin(cell, plan, pin, pin.net not in labelled)
        labelled.add(pin.net)
    for net, y in (("VSS", 0.0), ("VDD", tech.ROW_HEIGHT)):
        half = tech.RAIL_WIDTH / 2
        primitives.add_box(cell, "Metal1.pin", 0, y - half, plan.width, y + half)
        _label(cell, net, plan.width / 2, y)

    flatten(cell)
    return plan


def _gate_contact(cell, plan, pad):
    gate = plan.gate_x[pad.gate]
    x = gate + pad.shift
    y = tech.TRACKS[pad.track]
    half_pad = tech.POLY_PAD / 2
    half_gate = tech.GAT_A / 2
    primitives.add_box(cell, "GatPoly", min(x - half_pad, gate - half_gate), y - half_pad,
                       max(x + half_pad, gate + half_gate), y + half_pad)
    primitives.contact_row(cell, x, y, tech.CNT_A, metal_width=0)
    if pad.narrow:
        primitives.add_box(cell, "Metal1", x - tech.CNT_A / 2, y - tech.CNT_A / 2 - tech.M1_C1,
                           x + tech.CNT_A / 2, y + tech.CNT_A / 2 + tech.M1_C1)
    else:
        primitives.add_box(cell, "Metal1", x - tech.STRIP_WIDTH / 2, y - tech.CNT_A / 2,
                           x + tech.STRIP_WIDTH / 2, y + tech.CNT_A / 2)


def pin_tracks(y0, y1):
    """Metal2 tracks that a vertical pin from y0 to y1 can take a Via1 on."""
    reach = tech.V1_A / 2 + tech.V1_C1
    low, high = tech.PIN_Y_RANGE
    tracks = []
    k = 0
    while k * tech.M2_TRACK_PITCH <= high + 1e-6:
        y = round(k * tech.M2_TRACK_PITCH, 4)
        if low - 1e-6 <= y and y0 <= y - reach + 1e-6 and y + reach <= y1 + 1e-6:
            tracks.append(y)
        k += 1
    return tracks


def _pin(cell, plan, pin, label=True):
    if pin.horizontal:
        _flat_pin(cell, plan, pin, label)
        return
    x = plan.x(pin.at)
    sites = x / tech.PIN_PITCH
    # An input pad stands on the pin grid. A wide output bar lies over its diffusion contacts, and
    # its reach on both Metal2 grids is counted from the LEF (amble_carry.pin_access).
    if not pin.wide and abs(sites - round(sites)) > 1e-6:
        raise StickError(f"{plan.diagram.path}:{pin.line}: pin {pin.net} at x = {x} um is off the "
                         f"{tech.PIN_PITCH} um grid")
    half_wire = tech.WIRE_WIDTH / 2
    ends = sorted(((plan.y(pin.start), pin.start), (plan.y(pin.end), pin.end)))
    y0 = ends[0][0] - (half_wire if ends[0][1] in tech.TRACKS else 0)
    y1 = ends[1][0] + (half_wire if ends[1][1] in tech.TRACKS else 0)
    tracks = pin_tracks(y0, y1)
    if len(tracks) < tech.PIN_MIN_TRACKS:
        raise StickError(f"{plan.diagram.path}:{pin.line}: pin {pin.net} from y = {y0} to {y1} um covers "
                         f"{len(tracks)} Metal2 tracks, fewer than {tech.PIN_MIN_TRACKS}")
    half = (pin.width or (tech.STRIP_WIDTH if pin.wide else tech.PIN_WIDTH)) / 2
    primitives.add_box(cell, "Metal1", x - half, y0, x + half, y1)
    primitives.add_box(cell, "Metal1.pin", x - half, y0, x + half, y1)
    if label:
        _label(cell, pin.net, x, (y0 + y1) / 2)


def flat_reach(x0, x1):
    """Pin-grid places k * 0.48 um whose whole input window a flat Via1 landing reaches on a pad."""
    half = tech.V1_A / 2 + tech.V1_C1
    low, high = x0 + half, x1 - half
    places = []
    k = max(0, int((low + tech.PIN_REACH) // tech.PIN_PITCH))
    while k * tech.PIN_PITCH - tech.PIN_REACH <= high + 1e-6:
        place = round(k * tech.PIN_PITCH, 4)
        if low - 1e-6 <= place - tech.PIN_REACH and place + tech.PIN_REACH <= high + 1e-6:
            places.append(place)
        k += 1
    return places


def _flat_pin(cell, plan, pin, label=True):
    """Horizontal pin pad. A flat Via1 landing fits its height and reaches 0.48k +- PIN_REACH."""
    half_wire = tech.WIRE_WIDTH / 2
    edges = []
    for word, side in ((pin.at, -1), (pin.start, +1)):
        y = plan.y(word)
        edges.append(y + side * half_wire if word in tech.TRACKS else y)
    y0, y1 = sorted(edges)
    x0, x1 = sorted((plan.x(pin.x0), plan.x(pin.x1)))
    where = f"{plan.diagram.path}:{pin.line}: pin {pin.net}"
    if y1 - y0 < tech.PIN_WIDTH - 1e-6:
        raise StickError(f"{where} is {y1 - y0:.3f} um high, under the {tech.PIN_WIDTH} um of a flat Via1 landing")
    if not flat_reach(x0, x1):
        raise StickError(f"{where} from x = {x0} to {x1} um reaches no k * {tech.PIN_PITCH} um "
                         f"+- {tech.PIN_REACH} um with a Via1")
    primitives.add_box(cell, "Metal1", x0, y0, x1, y1)
    primitives.add_box(cell, "Metal1.pin", x0, y0, x1, y1)
    if label:
        _label(cell, pin.net, (x0 + x1) / 2, (y0 + y1) / 2)


def _label(cell, net, x, y):
    layout = cell.layout()
    text = db.Text(net, db.Trans(tech.dbu(x), tech.dbu(y)))
    cell.shapes(primitives.layer(layout, "Metal1.label")).insert(text)


def flatten(cell, drop=()):
    """Flattens the cell, clears the layers named in drop and merges each drawn layer."""
    layout = cell.layout()
    cell.flatten(-1, True)
    for name in drop:
        number, datatype = tech.LAYERS[name]
        index = layout.find_layer(number, datatype)
        if index is not None:
            cell.shapes(index).clear()
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "pSD", "NWell", "Via1", "Metal2"):
        number, datatype = tech.LAYERS[name]
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(cell.shapes(index))
        if name not in ("Cont", "Via1"):
            region.merge()
        cell.shapes(index).clear()
        cell.shapes(index).insert(region)
