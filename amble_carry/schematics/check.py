import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("drain", "gate", "source", "bulk")


class NetlistError(Exception):
    pass


def read_subckt(text, path="<netlist>"):
    """Ports and MOS devices of the single subcircuit in a SPICE netlist.

    Returns (name, ports, devices) with devices as (instance, model, drain, gate, source, bulk).
    """
    name, ports, devices, _ = read_cell(text, path)
    return name, ports, devices


SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def width(word, where):
    """A device width in metres from w=0.74u, w='740n' or w=7.4e-07."""
    value = word.split("=", 1)[1].strip("'\"")
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)([munp]?)", value.lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the width {word!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def multiplier(word, where):
    value = word.split("=", 1)[1].strip("'\"")
    if not re.fullmatch(r"[1-9]\d*", value):
        raise NetlistError(f"{where}: cannot read the multiplier {word!r}")
    return int(value)


def read_cell(text, path="<netlist>"):
    """read_subckt, with the width of each device in metres as a fourth item."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))

    name, ports, devices, ended, widths = None, None, [], False, {}
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"{path}:{number}: a second .SUBCKT; one cell a file")
            if len(words) < 3:
                raise NetlistError(f"{path}:{number}: .SUBCKT without ports")
            name, ports = words[1], [word for word in words[2:] if "=" not in word]
        elif keyword == ".ends":
            ended = True
        elif keyword.startswith("x") or keyword.startswith("m"):
            if name is None or ended:
                raise NetlistError(f"{path}:{number}: device outside a subcircuit")
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 5 or nodes[4] not in MOS_MODELS:
                raise NetlistError(f"{path}:{number}: cannot read {words[0]} as an sg13_lv MOS device")
            devices.append((words[0], nodes[4], *nodes[:4]))
            sizes = [word for word in words[1:] if word.lower().startswith("w=")]
            if len(sizes) != 1:
                raise NetlistError(f"{path}:{number}: {words[0]} has no single width")
            counts = [word for word in words[1:] if word.lower().startswith("m=")]
            if len(counts) > 1:
                raise NetlistError(f"{path}:{number}: {words[0]} has more than one m")
            # m places that many devices in parallel; the width of all fingers is w
            widths[words[0]] = width(sizes[0], f"{path}:{number}") * (multiplier(counts[0], f"{path}:{number}")
                                                                       if counts else 1)
        elif keyword.startswith("."):
            continue
        else:
            raise NetlistError(f"{path}:{number}: cannot read {line!r}")
    if name is None:
        raise NetlistError(f"{path}: no .SUBCKT")
    if not ended:
        raise NetlistError(f"{path}: .SUBCKT {name} has no .ENDS")
    if not devices:
        raise NetlistError(f"{path}: .SUBCKT {name} holds no MOS device")
    return name, ports, devices, widths


def inputs_on_diffusion(devices, inputs):
    """Every (input, instance, terminal) where an input reaches a source, drain or bulk."""
    faults = []
    for instance, _model, *nodes in devices:
        for terminal, node in zip(TERMINALS, nodes):
            if node in inputs and terminal != "gate":
                faults.append((node, instance, terminal))
    return faults


# inv_1 of the kit: the least output stage (m)
INV1_NMOS = 0.74e-6
INV1_PMOS = 1.12e-6
TOLERANCE = 1e-12


def outputs_on_gates(devices, outputs):
    """Every (output, instance) where an output pin drives a gate inside the cell."""
    return [(gate, instance) for instance, _model, _drain, gate, _source, _bulk in devices if gate in outputs]


RAILS = ("VDD", "VSS")
ROW_RAIL = {"sg13_lv_nmos": "VSS", "sg13_lv_pmos": "VDD"}


def stage_of(devices, output):
    """The devices channel-connected to output through nets other than the rails, and the inner nets
    that they join."""
    stage, nets, frontier = [], {output}, [output]
    while frontier:
        net = frontier.pop()
        for device in devices:
            if device not in stage and net in (device[2], device[4]):
                stage.append(device)
                for end in (device[2], device[4]):
                    if end not in RAILS and end not in nets:
                        nets.add(end)
                        frontier.append(end)
    return stage, sorted(nets - {output})


def merged_widths(stage, widths):
    """Widths of the stage's devices, with parallel fingers (one model, gate and pair of nets) summed
    under the first finger's name."""
    found = {}
    for instance, model, drain, gate, source, _bulk in stage:
        key = (model, gate, frozenset((drain, source)))
        name, width = found.get(key, (instance, 0.0))
        found[key] = (name, width + widths[instance])
    return sorted(found.values())


def stage_fault(devices, widths, ports, output, drive):
    """Why output does not come from a static CMOS stage of the drive's size, or None.

    The stage is every device channel-connected between the pin and the rails. NMOS devices reach only
    VSS and PMOS devices only VDD, both rails are reached, no gate of the stage is tied to a rail and
    no inner node of it is a port or drives a gate. An inverter stage holds at least drive times the
    widths of the kit's inv_1 in each row (sg13g2_inv_2 holds two inv_1 fingers). In a complex stage
    each device, its parallel fingers summed, is at least that wide, so that a two-high stack of
    narrow devices does not count as one wide one.
    """
    stage, inner = stage_of(devices, output)
    if not stage:
        return "no device drives it"
    wrong_rail = [instance for instance, model, drain, _gate, source, _bulk in stage
                  if (set(RAILS) - {ROW_RAIL[model]}) & {drain, source}]
    if wrong_rail:
        return f"{', '.join(wrong_rail)} join it to the rail of the other row"
    missing = [rail for model, rail in ROW_RAIL.items()
               if not any(device[1] == model and rail in (device[2], device[4]) for device in stage)]
    if missing:
        return f"it has no path to {' or '.join(missing)}"
    tied = [instance for instance, _model, _drain, gate, _source, _bulk in stage if gate in RAILS]
    if tied:
        return f"the gate of {', '.join(tied)} is tied to a rail"
    for net in inner:
        if net in ports:
            return f"its inner node {net} is the port {net}"
        driven = [device[0] for device in devices if device[3] == net]
        if driven:
            return f"its inner node {net} drives the gate of {', '.join(driven)}"

    least = {"sg13_lv_nmos": drive * INV1_NMOS, "sg13_lv_pmos": drive * INV1_PMOS}
    if not inner and len({device[3] for device in stage}) == 1:
        rows = {model: sum(widths[device[0]] for device in stage if device[1] == model) for model in least}
        if any(rows[model] < least[model] - TOLERANCE for model in least):
            return (f"its stage is {rows['sg13_lv_nmos'] * 1e6:.3f} um NMOS and {rows['sg13_lv_pmos'] * 1e6:.3f} um "
                    f"PMOS, under inv_{drive}'s {least['sg13_lv_nmos'] * 1e6:.2f} and "
                    f"{least['sg13_lv_pmos'] * 1e6:.2f} um")
        return None
    models = {device[0]: device[1] for device in stage}
    narrow = [(instance, width) for instance, width in merged_widths(stage, widths)
              if width < least[models[instance]] - TOLERANCE]
    if narrow:
        instance, width = narrow[0]
        kind = "NMOS" if models[instance] == "sg13_lv_nmos" else "PMOS"
        return (f"{instance} is {width * 1e6:.3f} um, under inv_{drive}'s {least[models[instance]] * 1e6:.2f} um "
                f"{kind}")
    return None


def output_stages(devices, widths, outputs, drive=1, ports=()):
    """Every (output, reason) whose output does not come from a static stage of the drive's size."""
    faults = []
    for output in outputs:
        reason = stage_fault(devices, widths, set(ports) - {output}, output, drive)
        if reason:
            faults.append((output, reason))
    return faults


def check_file(path, inputs, outputs=(), drive=1):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    name, ports, devices, widths = read_cell(text, path)
    missing = [pin for pin in tuple(inputs) + tuple(outputs) if pin not in ports]
    if missing:
        raise NetlistError(f"{path}: {name} has no port {', '.join(missing)}")
    unused = [pin for pin in inputs if not any(pin == device[3] for device in devices)]
    if unused:
        raise NetlistError(f"{path}: input {', '.join(unused)} of {name} reaches no gate")
    faults = [f"{name}: input {pin} reaches the {terminal} of {instance}"
              for pin, instance, terminal in inputs_on_diffusion(devices, inputs)]
    faults += [f"{name}: output {pin} drives the gate of {instance}" for pin, instance in outputs_on_gates(devices, outputs)]
    faults += [f"{name}: output {pin} does not come from a static stage of inv_{drive} size: {reason}"
               for pin, reason in output_stages(devices, widths, outputs, drive, ports)]
    return faults


def main(argv=None):
    from .. import catalogue
    parser = argparse.ArgumentParser(prog="python -m amble_carry.schematics.check")
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for path in args.netlists:
        cell = re.sub(r"\.(spice|cdl|sp)$", "", path.rsplit("/", 1)[-1])
        try:
            entry = catalogue.cell(cell)
            faults = check_file(path, entry.inputs, entry.outputs, entry.drive)
        except (NetlistError, KeyError) as error:
            print(error, file=sys.stderr)
            failed = True
            continue
        for fault in faults:
            print(fault, file=sys.stderr)
        failed = failed or bool(faults)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
