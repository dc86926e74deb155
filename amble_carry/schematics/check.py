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

    name, ports, devices, ended = None, None, [], False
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
    return name, ports, devices


def inputs_on_diffusion(devices, inputs):
    """Every (input, instance, terminal) where an input reaches a source, drain or bulk."""
    faults = []
    for instance, _model, *nodes in devices:
        for terminal, node in zip(TERMINALS, nodes):
            if node in inputs and terminal != "gate":
                faults.append((node, instance, terminal))
    return faults


def check_file(path, inputs):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    name, ports, devices = read_subckt(text, path)
    missing = [pin for pin in inputs if pin not in ports]
    if missing:
        raise NetlistError(f"{path}: {name} has no port {', '.join(missing)}")
    unused = [pin for pin in inputs if not any(pin == device[3] for device in devices)]
    if unused:
        raise NetlistError(f"{path}: input {', '.join(unused)} of {name} reaches no gate")
    return [f"{name}: input {pin} reaches the {terminal} of {instance}"
            for pin, instance, terminal in inputs_on_diffusion(devices, inputs)]


def main(argv=None):
    from .. import catalogue
    parser = argparse.ArgumentParser(prog="python -m amble_carry.schematics.check")
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for path in args.netlists:
        cell = re.sub(r"\.(spice|cdl|sp)$", "", path.rsplit("/", 1)[-1])
        try:
            faults = check_file(path, catalogue.cell(cell).inputs)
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
