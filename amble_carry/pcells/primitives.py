import klayout.db as db

from .. import tech


def layer(layout, name):
    number, datatype = tech.LAYERS[name]
    return layout.layer(number, datatype)


def box(x0, y0, x1, y1):
    return db.Box(tech.dbu(min(x0, x1)), tech.dbu(min(y0, y1)), tech.dbu(max(x0, x1)), tech.dbu(max(y0, y1)))


def add_box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer(cell.layout(), name)).insert(box(x0, y0, x1, y1))


def contact_count(length, size, space):
    if length < size - 1e-9:
        return 0
    return int((length - size + 1e-9) // (size + space)) + 1


# CONTACT ROW
def contact_row(cell, x, y, length, vertical=True, metal_width=tech.STRIP_WIDTH, under=None):
    """Cont array centred on (x, y) along a wire of the given length, with Metal1 over it."""
    count = contact_count(length, tech.CNT_A, tech.CNT_B)
    if count == 0:
        raise ValueError(f"contact row of {length} um holds no contact")
    pitch = tech.CNT_A + tech.CNT_B
    span = tech.CNT_A + (count - 1) * pitch
    half = tech.CNT_A / 2
    for index in range(count):
        offset = -span / 2 + half + index * pitch
        cx, cy = (x, y + offset) if vertical else (x + offset, y)
        add_box(cell, "Cont", cx - half, cy - half, cx + half, cy + half)
    if metal_width:
        if vertical:
            add_box(cell, "Metal1", x - metal_width / 2, y - span / 2, x + metal_width / 2, y + span / 2)
        else:
            add_box(cell, "Metal1", x - span / 2, y - metal_width / 2, x + span / 2, y + metal_width / 2)
    if under:
        enclosure = tech.CNT_C
        if vertical:
            add_box(cell, under, x - half - enclosure, y - span / 2 - enclosure, x + half + enclosure, y + span / 2 + enclosure)
        else:
            add_box(cell, under, x - span / 2 - enclosure, y - half - enclosure, x + span / 2 + enclosure, y + half + enclosure)
    return count


# VIA ROW
def via_row(cell, x, y, length, vertical=True):
    """Via1 array centred on (x, y) with Metal1 and Metal2 over it."""
    count = contact_count(length, tech.V1_A, tech.V1_B)
    if count == 0:
        raise ValueError(f"via row of {length} um holds no via")
    pitch = tech.V1_A + tech.V1_B
    span = tech.V1_A + (count - 1) * pitch
    half = tech.V1_A / 2
    for index in range(count):
        offset = -span / 2 + half + index * pitch
        cx, cy = (x, y + offset) if vertical else (x + offset, y)
        add_box(cell, "Via1", cx - half, cy - half, cx + half, cy + half)
    # Metal1 takes its end cap along the row, Metal2 across it
    along1, across1 = span / 2 + tech.V1_C1, half + tech.V1_C
    along2, across2 = span / 2 + tech.M2_C1, max(half + tech.M2_C, tech.M2_A / 2)
    if vertical:
        add_box(cell, "Metal1", x - across1, y - along1, x + across1, y + along1)
        add_box(cell, "Metal2", x - across2, y - along2, x + across2, y + along2)
    else:
        add_box(cell, "Metal1", x - along1, y - across1, x + along1, y + across1)
        add_box(cell, "Metal2", x - along2, y - across2, x + along2, y + across2)
    return count


# MOS STACK
def mos_stack(cell, kind, widths, gates, contacts, length=tech.GAT_A, poly_below=tech.GAT_C,
              poly_above=tech.GAT_C, implants=True, align="bottom", ends=None):
    """Gates on one Activ strip with shared sources and drains.

    The Activ starts at x = 0. gates holds the gate centres and widths the width of each gate.
    Rows with mixed widths line up at the bottom (NMOS) or at the top (PMOS) of the widest gate,
    which spans y = 0 to max(widths). contacts holds one list of contact y centres for each
    diffusion node, an empty list for a node with no contact. ends can lengthen the Activ past the
    first and last gate, so that the NMOS and PMOS rows of one island end together.
    """
    if kind not in ("n", "p"):
        raise ValueError(f"MOS kind must be n or p, not {kind!r}")
    if not gates:
        raise ValueError("a MOS stack needs at least one gate")
    if isinstance(widths, (int, float)):
        widths = [widths] * len(gates)
    if len(widths) != len(gates):
        raise ValueError(f"{len(gates)} gates need {len(gates)} widths, not {len(widths)}")
    if len(contacts) != len(gates) + 1:
        raise ValueError(f"{len(gates)} gates need {len(gates) + 1} diffusion nodes, not {len(contacts)}")
    if min(widths) < tech.ACT_A:
        raise ValueError(f"width {min(widths)} um is under Act.a")
    if align not in ("bottom", "top"):
        raise ValueError(f"align must be bottom or top, not {align!r}")

    half_gate = length / 2
    tallest = max(widths)
    left_extension = tech.END_EXTENSION if contacts[0] else tech.ACT_C
    right_extension = tech.END_EXTENSION if contacts[-1] else tech.ACT_C
    if ends is not None:
        if ends[0] < left_extension - 1e-6 or ends[1] < right_extension - 1e-6:
            raise ValueError(f"Activ ends {ends} um are shorter than {left_extension} and {right_extension} um")
        left_extension, right_extension = ends
    if abs(gates[0] - half_gate - left_extension) > 1e-6:
        raise ValueError(f"first gate must sit {left_extension} um from the Activ edge")
    for index in range(1, len(gates)):
        pitch = gates[index] - gates[index - 1]
        least = tech.CONTACTED_PITCH if contacts[index] else tech.UNCONTACTED_PITCH
        if pitch < least - 1e-6:
            raise ValueError(f"gate pitch {pitch:.3f} um after gate {index - 1} is under {least} um")
    right = gates[-1] + half_gate + right_extension

    def band(width):
        return (0, width) if align == "bottom" else (tallest - width, tallest)

    # DIFFUSION
    # A wider gate keeps its Activ only Act.c past its edge. The step then stays clear of a gate
    # contact placed over the narrower neighbour (Gat.d, Cnt.e).
    nodes = [tech.CNT_C + tech.CNT_A / 2]
    nodes += [tech.snap((gates[index - 1] + gates[index]) / 2) for index in range(1, len(gates))]
    nodes += [right - tech.CNT_C - tech.CNT_A / 2]
    for index, (x, width) in enumerate(zip(gates, widths)):
        start = 0 if index == 0 else nodes[index]
        stop = right if index == len(gates) - 1 else nodes[index + 1]
        if index > 0 and widths[index - 1] < width:
            start = min(start, x - half_gate - tech.ACT_C)
        if index < len(gates) - 1 and widths[index + 1] < width:
            stop = max(stop, x + half_gate + tech.ACT_C)
        low, high = band(width)
        add_box(cell, "Activ", start, low, stop, high)

    # GATES
    for x, width in zip(gates, widths):
        low, high = band(width)
        add_box(cell, "GatPoly", x - half_gate, low - poly_below, x + half_gate, high + poly_above)

    # SOURCES AND DRAINS
    for index, (x, ys) in enumerate(zip(nodes, contacts)):
        neighbours = widths[max(index - 1, 0):index + 1]
        low, high = band(min(neighbours))
        for y in ys:
            if y - tech.CNT_A / 2 < low + tech.CNT_C - 1e-6 or y + tech.CNT_A / 2 > high - tech.CNT_C + 1e-6:
                raise ValueError(f"contact at y = {y} um leaves the Activ of node {index} (Cnt.c)")
            contact_row(cell, x, y, tech.CNT_A, metal_width=0)
        if ys:
            add_box(cell, "Metal1", x - tech.STRIP_WIDTH / 2, min(ys) - tech.CNT_A / 2,
                    x + tech.STRIP_WIDTH / 2, max(ys) + tech.CNT_A / 2)

    # IMPLANT AND WELL
    if implants and kind == "p":
        add_box(cell, "pSD", -tech.PSD_I, -tech.PSD_I, right + tech.PSD_I, tallest + tech.PSD_I)
        add_box(cell, "NWell", -tech.NW_C, -tech.NW_C, right + tech.NW_C, tallest + tech.NW_C)
    return nodes, right


# RAIL
def rail(cell, net, length):
    """Supply rail centred on y = 0, with the tap Activ, contacts, implant and well beneath it."""
    if net not in ("VDD", "VSS"):
        raise ValueError(f"rail net must be VDD or VSS, not {net!r}")
    sites = int(round(length / tech.SITE_WIDTH))
    if abs(sites * tech.SITE_WIDTH - length) > 1e-6 or sites < 1:
        raise ValueError(f"rail length {length} um is not a whole number of sites")
    half = tech.RAIL_WIDTH / 2
    add_box(cell, "Metal1", 0, -half, length, half)
    add_box(cell, "Activ", 0, -tech.TAP_WIDTH / 2, length, tech.TAP_WIDTH / 2)
    for site in range(sites):
        contact_row(cell, site * tech.SITE_WIDTH + tech.TAP_CONTACT_OFFSET, 0, tech.CNT_A, metal_width=0)
    if net == "VSS":
        add_box(cell, "pSD", -tech.PSD_OVERHANG, -tech.PSD_TAP_HALF, length + tech.PSD_OVERHANG, tech.PSD_TAP_HALF)
    else:
        well = tech.NWELL_TOP - tech.ROW_HEIGHT
        add_box(cell, "NWell", -tech.NWELL_OVERHANG, -well, length + tech.NWELL_OVERHANG, well)


# ROW TEMPLATE
def template(cell, width):
    """NWell and pSD of the PMOS half, and the cell boundary."""
    add_box(cell, "NWell", -tech.NWELL_OVERHANG, tech.NWELL_BOTTOM, width + tech.NWELL_OVERHANG, tech.NWELL_TOP)
    add_box(cell, "pSD", -tech.PSD_OVERHANG, tech.PSD_PMOS_BOTTOM, width + tech.PSD_OVERHANG, tech.PSD_PMOS_TOP)
    add_box(cell, "prBoundary", 0, 0, width, tech.ROW_HEIGHT)
