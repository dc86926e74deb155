import argparse
import re
import sys
from dataclasses import dataclass, field

from . import tech

SITE = round(tech.SITE_WIDTH * 1000)                    # nm
GRIDS = {"block": round(tech.PIN_PITCH * 1000),          # Metal2 track pitch (nm) of our block flow
         "stock": round(tech.M2_TRACK_PITCH * 1000)}     # and of the platform
OFFSETS = 7                 # site offsets against the stock grid: 7 sites make 8 tracks
STEP = round(tech.GRID * 1000)

VIA = round(tech.V1_A * 1000)
SIDE = round(tech.V1_C * 1000)
END = round(tech.V1_C1 * 1000)
SPACE = round(tech.M1_B * 1000)
# the Metal2 of a Via1 on a track: the track's width, and the via with Metal2's end cap along it
TRACK2 = round(tech.M2_A * 1000)
END2 = round((tech.V1_A / 2 + tech.M2_C1) * 1000)
SPACE2 = round(tech.M2_B * 1000)

# Least count of placements, of OFFSETS, at which a pin must land on the stock grid in each orientation
NEEDED = {"OUTPUT": OFFSETS, "INPUT": 5}


class LefError(Exception):
    pass


@dataclass
class Macro:
    name: str
    width: int
    pins: dict = field(default_factory=dict)            # name: (direction, [Metal1 rectangles])
    obstructions: list = field(default_factory=list)    # Metal1 rectangles
    metal2: list = field(default_factory=list)          # Metal2 rectangles of every pin and OBS


def nm(value):
    return round(float(value) * 1000)


def metal1_rects(block, where, wanted="Metal1"):
    rects, layer = [], None
    for line in block.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            if len(words) != 6 or words[5] != ";":
                raise LefError(f"{where}: cannot read {line.strip()!r}")
            try:
                x0, y0, x1, y1 = (nm(value) for value in words[1:5])
            except ValueError:
                raise LefError(f"{where}: cannot read {line.strip()!r}") from None
            if layer == wanted:
                rects.append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
    return rects


def read_lef(text, where="LEF"):
    """Macros of a LEF text with their Metal1 pin and obstruction rectangles, in nm."""
    macros = {}
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1\s*$", text, re.S | re.M):
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
        if not size:
            raise LefError(f"{where}: macro {name} has no SIZE")
        macro = Macro(name, nm(size.group(1)))
        for pin, block in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1\s*$", body, re.S | re.M):
            direction = re.search(r"DIRECTION\s+(\w+)", block)
            macro.pins[pin] = (direction.group(1) if direction else "", metal1_rects(block, f"{where} {name} {pin}"))
            macro.metal2 += metal1_rects(block, f"{where} {name} {pin}", "Metal2")
        obstruction = re.search(r"^  OBS\n(.*?)^  END\s*$", body, re.S | re.M)
        if obstruction:
            macro.obstructions = metal1_rects(obstruction.group(1), f"{where} {name} OBS")
            macro.metal2 += metal1_rects(obstruction.group(1), f"{where} {name} OBS", "Metal2")
        macros[name] = macro
    if not macros:
        raise LefError(f"{where}: no MACRO")
    return macros


def touches(first, second):
    return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]


def clear(box, obstacles, space=SPACE):
    """True when box keeps the space from every obstacle, corners measured straight."""
    for other in obstacles:
        dx = max(0, other[0] - box[2], box[0] - other[2])
        dy = max(0, other[1] - box[3], box[1] - other[3])
        if dx * dx + dy * dy < space * space:
            return False
    return True


def lands(pad, obstacles, track, sides, metal2=()):
    """True when a Via1 centred on the track takes a Metal1 landing that joins the pad.

    The landing is the via with its enclosure, upright or flat. It lies within the pad's height and
    within the cell's sides (x0, x1), overlaps the pad across, and where it leaves the pad it keeps
    the space to every obstacle. Beyond the sides lies the neighbour's metal, which the LEF does not
    show. The via's Metal2, the track's width with the end cap, keeps the Metal2 space from the
    cell's own Metal2.
    """
    for width, height in ((VIA + 2 * SIDE, VIA + 2 * END), (VIA + 2 * END, VIA + 2 * SIDE)):
        x0, x1 = track - width // 2, track + width // 2
        if x1 <= pad[0] or x0 >= pad[2] or x0 < sides[0] or x1 > sides[1]:
            continue
        for bottom in range(pad[1], pad[3] - height + 1, STEP):
            middle = bottom + height // 2
            above = (track - TRACK2 // 2, middle - END2, track + TRACK2 // 2, middle + END2)
            if clear((x0, bottom, x1, bottom + height), obstacles) and clear(above, metal2, SPACE2):
                return True
    return False


def mirrored(rect, width):
    return (width - rect[2], rect[1], width - rect[0], rect[3])


def placements(macro, pin, pitch, mirror):
    """Site offsets at which the pin takes a Via1 on a track of the pitch, out of the distinct ones."""
    direction, pads = macro.pins[pin]
    if not pads:
        raise LefError(f"{macro.name}: pin {pin} has no Metal1")
    others = [rect for name, (_, rects) in macro.pins.items() if name != pin for rect in rects]
    others += macro.obstructions
    metal2 = list(macro.metal2)
    if mirror:
        pads = [mirrored(rect, macro.width) for rect in pads]
        others = [mirrored(rect, macro.width) for rect in others]
        metal2 = [mirrored(rect, macro.width) for rect in metal2]
    count = OFFSETS if pitch % SITE else 1
    landed = []
    for offset in range(count):
        shift = (offset * SITE) % pitch
        hit = False
        for pad in pads:
            # the pin's own metal touches the pad, so it is no obstacle
            obstacles = [rect for rect in others if not touches(rect, pad)]
            first = (pad[0] - VIA + shift) // pitch
            last = (pad[2] + VIA + shift) // pitch + 1
            if any(lands(pad, obstacles, number * pitch - shift, (0, macro.width), metal2)
                   for number in range(first, last + 1)):
                hit = True
                break
        if hit:
            landed.append(offset)
    return landed, count


def report(macro, signals=None):
    """Rows of (pin, direction, grid, orientation, landed offsets, count of offsets)."""
    rows = []
    for pin, (direction, _) in macro.pins.items():
        if direction not in NEEDED or (signals and pin not in signals):
            continue
        for grid, pitch in GRIDS.items():
            for orientation, mirror in (("R0", False), ("MY", True)):
                landed, count = placements(macro, pin, pitch, mirror)
                rows.append((pin, direction, grid, orientation, landed, count))
    return rows


def misses(rows):
    """Rows below the bar: every offset of the block grid, and NEEDED of the stock grid."""
    found = []
    for pin, direction, grid, orientation, landed, count in rows:
        needed = count if grid == "block" else NEEDED[direction]
        if len(landed) < needed:
            missing = [offset for offset in range(count) if offset not in landed]
            found.append((pin, grid, orientation, len(landed), needed, missing))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m amble_carry.pin_access")
    parser.add_argument("lef", nargs="+")
    args = parser.parse_args(argv)
    status = 0
    for path in args.lef:
        try:
            with open(path) as handle:
                macros = read_lef(handle.read(), path)
        except (OSError, LefError) as error:
            print(f"pin_access: {error}", file=sys.stderr)
            return 1
        for macro in macros.values():
            rows = report(macro)
            for pin, _, grid, orientation, landed, count in rows:
                print(f"pin_access: {macro.name} {pin} {grid} grid {orientation}: {len(landed)} of {count}")
            for pin, grid, orientation, landed, needed, missing in misses(rows):
                print(f"pin_access: miss {macro.name} {pin} on the {grid} grid in {orientation}: {landed} of "
                      f"{needed} needed, no Via1 at offsets {missing}")
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
