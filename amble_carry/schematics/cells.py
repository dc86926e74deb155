from . import NMOS_OUT, PMOS_OUT, Schematic, nm

NMOS_INNER = nm(640)        # stacks under gate contacts on track t2
PMOS_INNER = nm(1000)       # stacks under gate contacts on track t4
PMOS_GATE_T5 = nm(670)      # a device under a gate contact on track t5


# Carry stage sized for the ripple carry. Each device takes the widest Activ that the gate contacts
# beside it leave: NMOS up to the NWell space (0.96 um) away from CI's contact on t2, and 0.22 um under
# it beside it (0.69 um); PMOS up to the NWell enclosure (1.24 um) for CI and the parallel Y, whose
# pitches to the X contact on t4 widen to 0.515 um.
NMOS_CARRY = nm(960)
PMOS_CARRY = nm(1240)
NMOS_BESIDE_T2 = nm(690)    # the CI device and its neighbour under CI's gate contact on t2


def mirror(cell, out, nodes, nmos, pmos, series=("X", "Y")):
    """out = !MAJ(X, Y, CI) from a mirror stage of five NMOS and five PMOS, CI nearest out.

    nodes names the inner nodes (NMOS parallel, NMOS series, PMOS parallel, PMOS series). nmos and pmos
    give the widths of the series device at the rail, the series device at out, CI, and the parallel X
    and Y. series gives the order of the two series devices from the rail, as the stick diagram draws
    them.
    """
    a, b, d, e = nodes
    rail_side, node_side = series
    cell.nmos(b, rail_side, "VSS", nmos[0])
    cell.nmos(out, node_side, b, nmos[1])
    cell.nmos(a, "CI", out, nmos[2])
    cell.nmos("VSS", "X", a, nmos[3])
    cell.nmos(a, "Y", "VSS", nmos[4])
    cell.pmos(e, rail_side, "VDD", pmos[0])
    cell.pmos(out, node_side, e, pmos[1])
    cell.pmos(d, "CI", out, pmos[2])
    cell.pmos("VDD", "X", d, pmos[3])
    cell.pmos(d, "Y", "VDD", pmos[4])


def mirror_carry(cell, sized=True, series=("X", "Y")):
    """cob = !MAJ(X, Y, CI), the carry stage."""
    if not sized:
        mirror(cell, "cob", ("a", "b", "d", "e"), [NMOS_INNER] * 5, [PMOS_INNER] * 5, series)
        return
    mirror(cell, "cob", ("a", "b", "d", "e"),
           (NMOS_CARRY, NMOS_CARRY, NMOS_BESIDE_T2, NMOS_BESIDE_T2, NMOS_CARRY),
           (PMOS_INNER, PMOS_INNER, PMOS_CARRY, PMOS_INNER, PMOS_CARRY), series)


def majority_output(cell, out):
    """out = !MAJ(X, Y, CI) from a mirror stage of its own, every device at the output's widths."""
    drive = cell.cell.drive
    mirror(cell, out, ("a2", "b2", "d2", "e2"), [NMOS_OUT * drive] * 5, [PMOS_OUT * drive] * 5)


def fa(name):
    """Mirror adder: carry and sum stages, and two output stages of the drive's inverter."""
    cell = Schematic(name)
    mirror_carry(cell)
    mirror_sum(cell)

    # OUTPUT STAGES
    cell.output("CO", "cob")
    cell.output("S", "sb")
    return cell.module


def mirror_sum(cell):
    """sb = !((X | Y | CI) & cob | X & Y & CI) with seven NMOS and seven PMOS."""
    cell.nmos("VSS", "Y", "m", NMOS_INNER)
    cell.nmos("m", "X", "VSS", NMOS_INNER)
    cell.nmos("VSS", "CI", "m", NMOS_INNER)
    cell.nmos("m", "cob", "sb", NMOS_INNER)
    cell.nmos("sb", "Y", "q", NMOS_INNER)
    cell.nmos("q", "X", "p", NMOS_INNER)
    cell.nmos("p", "CI", "VSS", NMOS_INNER)
    cell.pmos("VDD", "Y", "n", PMOS_INNER)
    cell.pmos("n", "X", "VDD", PMOS_INNER)
    cell.pmos("VDD", "CI", "n", PMOS_INNER)
    cell.pmos("n", "cob", "sb", PMOS_GATE_T5)
    cell.pmos("sb", "Y", "u", PMOS_INNER)
    cell.pmos("u", "X", "v", PMOS_INNER)
    cell.pmos("v", "CI", "VDD", PMOS_INNER)


def inxa2(name):
    """Mirror carry, S = !(CI | (X | Y) & !MAJ) and two output stages of the drive's inverter."""
    cell = Schematic(name)

    mirror_carry(cell)

    # SUM (sb = !(CI | (X | Y) & cob))
    cell.nmos("c", "Y", "VSS", NMOS_INNER)
    cell.nmos("VSS", "X", "c", NMOS_INNER)
    cell.nmos("c", "cob", "sb", NMOS_INNER)
    cell.nmos("sb", "CI", "VSS", NMOS_INNER)
    cell.pmos("f", "Y", "g", PMOS_INNER)
    cell.pmos("g", "X", "sb", PMOS_INNER)
    cell.pmos("sb", "cob", "f", PMOS_INNER)
    cell.pmos("f", "CI", "VDD", PMOS_INNER)

    # OUTPUT STAGES
    cell.output("CO", "cob")
    cell.output("S", "sb")
    return cell.module


def inxa3(name):
    """CO = !cob from the carry stage. At drive 1, S = !MAJ comes from a mirror stage of its own at the
    output's widths. At drive 2 that stage would need two fingers a device, so S = !m with m = !cob."""
    cell = Schematic(name)
    if cell.cell.drive == 1:
        mirror_carry(cell, series=("Y", "X"))
        majority_output(cell, "S")
        cell.output("CO", "cob")
        return cell.module

    mirror_carry(cell)

    # m drives only the S stage, so that neither output drives a gate in the cell
    cell.inverter("m", "cob", NMOS_INNER, PMOS_GATE_T5)

    # OUTPUT STAGES
    cell.output("CO", "cob")
    cell.output("S", "m")
    return cell.module


def inxa1(name):
    """S = X ^ Y ^ CI from the mirror adder's carry and sum stages, and CO = CI through two inverters.

    The carry stage only feeds the sum stage: cob drives no output. CO is a restored copy of CI.
    """
    cell = Schematic(name)
    mirror_carry(cell, sized=False)
    mirror_sum(cell)

    # CI BUFFER (CIb drives only the CO stage)
    cell.inverter("CIb", "CI", NMOS_INNER, PMOS_INNER)

    # OUTPUT STAGES
    cell.output("CO", "CIb")
    cell.output("S", "sb")
    return cell.module


def ha(name):
    """nd = !(X & Y), CO = !nd; xn = !((X | Y) & nd) = !(X ^ Y), S = !xn."""
    cell = Schematic(name)

    # NAND (nd) and OAI (xn = XNOR), on inner-sized devices
    cell.nmos("nd", "X", "m", NMOS_INNER)
    cell.nmos("m", "Y", "VSS", NMOS_INNER)
    cell.pmos("nd", "X", "VDD", PMOS_INNER)
    cell.pmos("nd", "Y", "VDD", PMOS_INNER)
    cell.nmos("k", "X", "VSS", NMOS_INNER)
    cell.nmos("k", "Y", "VSS", NMOS_INNER)
    cell.nmos("xn", "nd", "k", NMOS_INNER)
    cell.pmos("j", "X", "VDD", PMOS_INNER)
    cell.pmos("xn", "Y", "j", PMOS_INNER)
    cell.pmos("xn", "nd", "VDD", PMOS_INNER)

    # OUTPUT STAGES
    cell.output("CO", "nd")
    cell.output("S", "xn")
    return cell.module
