import argparse
import os
import re
import sys
from dataclasses import dataclass, field

import klayout.db as db

from amble_carry.tech import LAYERS

# PIN TABLE
SIGNALS = {
    "X": "INPUT",
    "Y": "INPUT",
    "CI": "INPUT",
    "S": "OUTPUT",
    "CO": "OUTPUT",
}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}

# METAL LAYERS (LEF name, drawing and label layer)
METALS = {
    "Metal1": (LAYERS["Metal1"], LAYERS["Metal1.label"]),
    "Metal2": (LAYERS["Metal2"], (10, 25)),   # Metal2.label
}


class AbstractError(Exception):
    pass


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    gate_area: float = 0.0
    diff_area: float = 0.0
    ports: dict = field(default_factory=dict)      # boxes in dbu by LEF layer


@dataclass
class Abstract:
    name: str
    dbu: float
    width: int
    height: int
    pins: list
    obstructions: dict                              # boxes in dbu by LEF layer


@dataclass
class Piece:
    layer: str
    polygon: db.Polygon
    boxes: list


# READING
def read_cell(path):
    if not os.path.isfile(path):
        raise AbstractError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise AbstractError(f"{path}: cannot read GDS ({error})") from error

    name = os.path.splitext(os.path.basename(path))[0]
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [name]:
        found = ", ".join(tops) or "no cell"
        raise AbstractError(f"{path}: expected one top cell {name}, found {found}")
    return layout, layout.cell(name)


def cell_box(layout, cell, path):
    index = layout.find_layer(*LAYERS["prBoundary"])
    box = db.Region(cell.begin_shapes_rec(index)).bbox() if index is not None else db.Box()
    if box.empty():
        raise AbstractError(f"{path}: cell {cell.name} has no prBoundary")
    if box.left != 0 or box.bottom != 0:
        raise AbstractError(f"{path}: prBoundary of cell {cell.name} does not start at 0,0")
    return box


# GEOMETRY
def decompose(polygon, layer, cell_name):
    if not polygon.is_rectilinear():
        raise AbstractError(f"cell {cell_name}: {layer} polygon at {polygon.bbox()} is not Manhattan")
    # Slice both ways and keep the fewer rectangles, to avoid cutting a vertical wire at every jog.
    slicings = [polygon.decompose_trapezoids(mode) for mode in (db.Polygon.TD_htrapezoids, db.Polygon.TD_vtrapezoids)]
    return [piece.bbox() for piece in min(slicings, key=len)]


def box_key(box):
    return (box.left, box.bottom, box.right, box.top)


def metal_pieces(layout, cell):
    pieces = []
    for layer, (drawing, _) in METALS.items():
        region = db.Region(cell.begin_shapes_rec(layout.layer(*drawing))).merged()
        for polygon in region.each():
            pieces.append(Piece(layer, polygon, decompose(polygon, layer, cell.name)))
    return pieces


def islands(layout, cell, pieces):
    # Islands are joined through Via1 only. A pin then holds the metal that a router reaches
    # without passing through poly or diffusion, and the rest of its net goes to OBS.
    parent = list(range(len(pieces)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    vias = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Via1"])))
    for via in vias.each():
        touching = [index for index, piece in enumerate(pieces) if piece.polygon.touches(via)]
        for index in touching[1:]:
            parent[root(index)] = root(touching[0])

    groups = {}
    for index in range(len(pieces)):
        groups.setdefault(root(index), []).append(index)
    return list(groups.values())


def labels(layout, cell):
    found = []
    for layer, (_, label_layer) in METALS.items():
        for text in db.Texts(cell.begin_shapes_rec(layout.layer(*label_layer))).each():
            found.append((layer, text.string, text.position()))
    return sorted(found, key=lambda label: (label[1], label[0], label[2].x, label[2].y))


# CONNECTIVITY
def extract_nets(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    activ = l2n.make_polygon_layer(layout.layer(*LAYERS["Activ"]), "Activ")
    poly = l2n.make_polygon_layer(layout.layer(*LAYERS["GatPoly"]), "GatPoly")
    cont = l2n.make_polygon_layer(layout.layer(*LAYERS["Cont"]), "Cont")
    metal1 = l2n.make_polygon_layer(layout.layer(*LAYERS["Metal1"]), "Metal1")
    via1 = l2n.make_polygon_layer(layout.layer(*LAYERS["Via1"]), "Via1")
    metal2 = l2n.make_polygon_layer(layout.layer(*LAYERS["Metal2"]), "Metal2")
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")

    for layer in (diffusion, poly, cont, metal1, via1, metal2):
        l2n.connect(layer)
    l2n.connect(diffusion, cont)
    l2n.connect(poly, cont)
    l2n.connect(cont, metal1)
    l2n.connect(metal1, via1)
    l2n.connect(via1, metal2)
    l2n.extract_netlist()

    layers = {"Activ": activ, "GatPoly": poly, "diffusion": diffusion, "Metal1": metal1, "Metal2": metal2}
    return l2n, layers


def antenna_areas(l2n, layers, net, dbu):
    gates = l2n.shapes_of_net(net, layers["GatPoly"], True) & layers["Activ"]
    terminals = l2n.shapes_of_net(net, layers["diffusion"], True)
    return gates.area() * dbu * dbu, terminals.area() * dbu * dbu


# ABSTRACT
def extract(path, signals=SIGNALS):
    layout, cell = read_cell(path)
    box = cell_box(layout, cell, path)
    pieces = metal_pieces(layout, cell)
    groups = islands(layout, cell, pieces)
    l2n, layers = extract_nets(layout, cell)

    island_of = {index: number for number, group in enumerate(groups) for index in group}
    net_of = []
    for group in groups:
        piece = pieces[group[0]]
        net = l2n.probe_net(layers[piece.layer], piece.boxes[0].center())
        net_of.append(net)

    # LABELS
    island_names = {}
    net_names = {}
    name_nets = {}
    for layer, name, position in labels(layout, cell):
        hits = [index for index, piece in enumerate(pieces) if piece.layer == layer and piece.polygon.inside(position)]
        if not hits:
            raise AbstractError(f"{path}: label {name} of cell {cell.name} at {position.to_dtype(layout.dbu)} lands on no {layer}")
        if name not in signals and name not in SUPPLIES:
            raise AbstractError(f"{path}: label {name} of cell {cell.name} is not a known pin name")
        island = island_of[hits[0]]
        net = net_of[island].cluster_id
        net_names.setdefault(net, set()).add(name)
        if len(net_names[net]) > 1:
            others = " and ".join(sorted(net_names[net]))
            raise AbstractError(f"{path}: labels {others} of cell {cell.name} are on one net")
        name_nets.setdefault(name, set()).add(net)
        if len(name_nets[name]) > 1:
            raise AbstractError(f"{path}: label {name} of cell {cell.name} is on two unconnected nets")
        island_names[island] = name

    # PINS (a signal's Metal1.pin pad, the one a router should use, with the rest of its metal in OBS;
    # a supply's whole metal, as the kit's cells give them)
    pads = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal1.pin"]))).merged()
    pins = []
    obstructions = {}
    for name in list(signals) + list(SUPPLIES):
        owned = [island for island, label in island_names.items() if label == name]
        if not owned:
            continue
        if name in SUPPLIES:
            pin = Pin(name, "INOUT", SUPPLIES[name])
        else:
            gate_area, diff_area = antenna_areas(l2n, layers, net_of[owned[0]], layout.dbu)
            pin = Pin(name, signals[name], "SIGNAL", gate_area, diff_area)
        for island in owned:
            for index in groups[island]:
                piece = pieces[index]
                if name in SUPPLIES:
                    pin.ports.setdefault(piece.layer, []).extend(piece.boxes)
                    continue
                if piece.layer != "Metal1":
                    # a signal's Metal2 jumper is no place for the router to reach the pin
                    obstructions.setdefault(piece.layer, []).extend(piece.boxes)
                    continue
                metal = db.Region(piece.polygon)
                for polygon in (metal & pads).each():
                    pin.ports.setdefault("Metal1", []).extend(decompose(polygon, "Metal1", cell.name))
                for polygon in (metal - pads).each():
                    obstructions.setdefault("Metal1", []).extend(decompose(polygon, "Metal1", cell.name))
        if "Metal1" not in pin.ports and name in signals:
            raise AbstractError(f"{path}: pin {name} of cell {cell.name} has no Metal1.pin pad")
        pins.append(pin)

    for island, group in enumerate(groups):
        if island in island_names:
            continue
        for index in group:
            obstructions.setdefault(pieces[index].layer, []).extend(pieces[index].boxes)

    return Abstract(cell.name, layout.dbu, box.width(), box.height(), pins, obstructions)


# LEF TEXT
def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def geometry(shapes, dbu, indent):
    lines = []
    for layer in METALS:
        if layer not in shapes:
            continue
        lines.append(f"{indent}LAYER {layer} ;")
        for box in sorted(shapes[layer], key=box_key):
            corners = " ".join(number(value * dbu) for value in box_key(box))
            lines.append(f"{indent}  RECT {corners} ;")
    return lines


def format_lef(abstract, source):
    dbu = abstract.dbu
    lines = [
        f"# Generated by amble_carry.abstract from {source}; do not edit.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {abstract.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {abstract.name} 0 0 ;",
        f"  SIZE {number(abstract.width * dbu)} BY {number(abstract.height * dbu)} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]

    for pin in abstract.pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        if pin.use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        if pin.diff_area > 0:
            lines.append(f"    ANTENNADIFFAREA {number(pin.diff_area)} LAYER Metal1 ;")
        if pin.gate_area > 0:
            lines.append("    ANTENNAMODEL OXIDE1 ;")
            lines.append(f"      ANTENNAGATEAREA {number(pin.gate_area)} LAYER Metal1 ;")
        lines.append("    PORT")
        lines += geometry(pin.ports, dbu, "      ")
        lines += ["    END", f"  END {pin.name}"]

    if abstract.obstructions:
        lines.append("  OBS")
        lines += geometry(abstract.obstructions, dbu, "    ")
        lines.append("  END")

    lines += [f"END {abstract.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def read_size(path):
    """Width and height (um) of the macro in a LEF file written here."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise AbstractError(f"{path}: {error.strerror}") from None
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not match:
        raise AbstractError(f"{path}: no SIZE statement")
    return float(match.group(1)), float(match.group(2))


def write_abstract(out_dir, path, signals=SIGNALS):
    abstract = extract(path, signals)
    os.makedirs(out_dir, exist_ok=True)
    target = os.path.join(out_dir, f"{abstract.name}.lef")
    with open(target, "w", newline="\n") as stream:
        stream.write(format_lef(abstract, path))
    return target


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m amble_carry.abstract", description="Write LEF abstracts of flat cell GDS files.")
    parser.add_argument("out_dir", metavar="OUTDIR")
    parser.add_argument("gds", metavar="GDS", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        for path in arguments.gds:
            write_abstract(arguments.out_dir, path)
    except AbstractError as error:
        print(f"abstract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
