from . import Schematic, nm

NMOS_INNER = nm(640)        # stacks under gate contacts on track t2
PMOS_INNER = nm(1000)       # stacks under gate contacts on track t4
PMOS_GATE_T5 = nm(670)      # a device under a gate contact on track t5


def mirror_carry(cell):
    """cob = !MAJ(X, Y, CI) with five NMOS and five PMOS."""
    cell.nmos("b", "X", "VSS", NMOS_INNER)
    cell.nmos("cob", "Y", "b", NMOS_INNER)
    cell.nmos("a", "CI", "cob", NMOS_INNER)
    cell.nmos("VSS", "X", "a", NMOS_INNER)
    cell.nmos("a", "Y", "VSS", NMOS_INNER)
    cell.pmos("e", "X", "VDD", PMOS_INNER)
    cell.pmos("cob", "Y", "e", PMOS_INNER)
    cell.pmos("d", "CI", "cob", PMOS_INNER)
    cell.pmos("VDD", "X", "d", PMOS_INNER)
    cell.pmos("d", "Y", "VDD", PMOS_INNER)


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
    """Mirror carry, CO = !cob and S = !m with m = !cob: S is the inverse of CO."""
    cell = Schematic(name)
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
    mirror_carry(cell)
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
