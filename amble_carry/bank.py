import functools
import itertools
import os
import re
from dataclasses import dataclass

from . import catalogue

BANK_RTL = os.path.join("rtl", "adder_bank.v")
KINDS = {1: "inxa1", 2: "inxa2", 3: "inxa3"}


@dataclass(frozen=True)
class Adder:
    index: int               # value of sel that selects it
    nab: int
    kind: int
    drive: int

    @property
    def name(self):
        return f"exact_{self.drive}" if self.nab == 0 else f"inxa{self.kind}_nab{self.nab}_{self.drive}"

    def cell_at(self, bit):
        if bit < self.nab:
            return f"amble_{KINDS[self.kind]}_{self.drive}"
        if bit == 0:
            return f"amble_ha_{self.drive}"
        return f"amble_fa_{self.drive}"

    @property
    def cells(self):
        return sorted({self.cell_at(bit) for bit in range(8)})


ADDERS = [Adder(index, 0 if index % 4 == 0 else 4, 2 if index % 4 == 0 else index % 4, 1 if index < 4 else 2)
          for index in range(8)]


def built(drawn):
    """Adders whose every cell is drawn."""
    return [adder for adder in ADDERS if set(adder.cells) <= set(drawn)]


def rtl_built(path=BANK_RTL):
    """The BUILT list of the bank's RTL, as adder indices."""
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"parameter \[7:0\] BUILT = 8'b([01_]{8,})", text)
    if not match:
        raise ValueError(f"{path}: no BUILT parameter")
    bits = match.group(1).replace("_", "")
    if len(bits) != 8:
        raise ValueError(f"{path}: BUILT has {len(bits)} bits, not 8")
    return [index for index in range(8) if bits[7 - index] == "1"]


@functools.lru_cache(maxsize=None)
def truth_table(name):
    """{input bits in pin order: outputs} of a cell, from its catalogue functions."""
    cell = catalogue.cell(name)
    return {bits: catalogue.evaluate(cell, dict(zip(cell.inputs, bits)))
            for bits in itertools.product((0, 1), repeat=len(cell.inputs))}


def result(adder, a, b):
    """The 9-bit result of the adder, bit by bit from the catalogue functions of its cells."""
    carry, total = 0, 0
    for bit in range(8):
        cell = catalogue.cell(adder.cell_at(bit))
        inputs = {"X": (a >> bit) & 1, "Y": (b >> bit) & 1, "CI": carry}
        outputs = truth_table(cell.name)[tuple(inputs[pin] for pin in cell.inputs)]
        total |= outputs["S"] << bit
        carry = outputs["CO"]
    return total | carry << 8
