import argparse
import sys
from dataclasses import dataclass

import numpy as np

from .rst import list_table

CELLS = ("inxa1", "inxa2", "inxa3")
KINDS = {1: "inxa1", 2: "inxa2", 3: "inxa3"}
LABELS = {"inxa1": "InXA1", "inxa2": "InXA2", "inxa3": "InXA3"}
PAPER = "Inexact Designs for Approximate Low Power Addition by Cell Replacement"
MAX_BITS = 16
CHUNK = 1 << 20         # joined rows per numpy step

# TRUTH TABLES (S, CO by row, X Y CI from 000 to 111, half adder X Y from 00 to 11)
TABLES = {
    "inxa1": ((0, 0), (1, 1), (1, 0), (0, 1), (1, 0), (0, 1), (0, 0), (1, 1)),
    "inxa2": ((0, 0), (1, 0), (1, 0), (1, 1), (1, 0), (1, 1), (0, 1), (1, 1)),
    "inxa3": ((1, 0), (1, 0), (1, 0), (0, 1), (1, 0), (0, 1), (0, 1), (0, 1)),
    "fa": ((0, 0), (1, 0), (1, 0), (0, 1), (1, 0), (0, 1), (0, 1), (1, 1)),
    "ha": ((0, 0), (1, 0), (1, 0), (0, 1)),
}
_OUTPUTS = {name: np.array(rows, dtype=np.int64) for name, rows in TABLES.items()}


def erroneous_rows(cell):
    """Rows in which the cell's S and CO differ from the full adder."""
    exact = TABLES["fa"]
    return {
        "S": sum(row[0] != reference[0] for row, reference in zip(TABLES[cell], exact)),
        "CO": sum(row[1] != reference[1] for row, reference in zip(TABLES[cell], exact)),
    }


def check(bits, nab, cell):
    if cell not in CELLS:
        raise ValueError(f"unknown cell {cell!r}, expected one of {', '.join(CELLS)}")
    if not 1 <= bits <= MAX_BITS:
        raise ValueError(f"{bits} bits is out of range, the model takes 1 to {MAX_BITS}")
    if not 0 <= nab <= bits:
        raise ValueError(f"NAB {nab} is out of range for {bits} bits, expected 0 to {bits}")


def chain(bits, nab, cell):
    """Cell of every bit, from bit 0 up, as rca8 places them."""
    check(bits, nab, cell)
    return [cell if bit < nab else "ha" if bit == 0 else "fa" for bit in range(bits)]


def ripple(cells, a, b, carry):
    """Sum bits and carry out of a chain of cells, bit 0 of a and b at its first cell."""
    total = np.zeros(np.shape(a), dtype=np.int64)
    for bit, name in enumerate(cells):
        x = (a >> bit) & 1
        y = (b >> bit) & 1
        row = 2 * x + y if name == "ha" else 4 * x + 2 * y + carry
        outputs = _OUTPUTS[name]
        total |= outputs[row, 0] << bit
        carry = outputs[row, 1]
    return total, carry


def results(bits, nab, cell, a, b):
    """Approximate results, CO included, of operands a and b."""
    a = np.asarray(a, dtype=np.int64)
    b = np.asarray(b, dtype=np.int64)
    total, carry = ripple(chain(bits, nab, cell), a, b, np.zeros_like(a))
    return total | carry << bits


@dataclass(frozen=True)
class Figures:
    bits: int
    nab: int
    cell: str
    errors: int
    ed_sum: int
    red_sum: float
    wce: int
    zero_red: float     # RED of the pair A = B = 0

    @property
    def pairs(self):
        return 1 << 2 * self.bits

    @property
    def r_max(self):
        return 2 * ((1 << self.bits) - 1)

    @property
    def er(self):
        return self.errors / self.pairs

    @property
    def med(self):
        return self.ed_sum / self.pairs

    @property
    def nmed(self):
        return self.med / self.r_max

    @property
    def mred(self):
        return self.red_sum / self.pairs

    @property
    def zero_share(self):
        return self.zero_red / self.red_sum if self.red_sum else 0.0


def _groups(cells, carries):
    """Distinct rows of carry in, carry out, operand sum and result of a chain, with their counts."""
    width = len(cells)
    span = np.arange(1 << width, dtype=np.int64)
    a, b, carry_in = (grid.ravel() for grid in np.meshgrid(span, span, np.array(carries, dtype=np.int64),
                                                           indexing="ij"))
    total, carry_out = ripple(cells, a, b, carry_in)
    rows, counts = np.unique(np.stack([carry_in, carry_out, a + b, total], axis=1), axis=0, return_counts=True)
    return rows, counts.astype(np.int64)


def figures(bits, nab, cell):
    """Error figures of the adder over every pair of operands."""
    cells = chain(bits, nab, cell)

    # LOW AND HIGH HALVES
    # The low half is run over its own operand pairs, and the high half over its own pairs at both
    # carries in. Rows with the same carry, operand sum and result are then joined once with their
    # counts, because a run over all 2^32 pairs of 16 bits takes tens of minutes and this takes seconds.
    low_width = bits // 2
    low, low_counts = _groups(cells[:low_width], [0])
    high, high_counts = _groups(cells[low_width:], [0, 1])
    high_width = bits - low_width

    # JOINED PAIRS
    errors, ed_sum, red_sum, wce = 0, 0, 0.0, 0
    for carry in (0, 1):
        low_rows = low[:, 1] == carry
        high_rows = high[:, 0] == carry
        low_sum, low_result, low_count = low[low_rows, 2], low[low_rows, 3], low_counts[low_rows]
        high_sum = high[high_rows, 2]
        high_result = high[high_rows, 3] | high[high_rows, 1] << high_width
        high_count = high_counts[high_rows]
        step = max(1, CHUNK // max(1, len(high_sum)))
        for start in range(0, len(low_sum), step):
            part = slice(start, start + step)
            exact = (high_sum[None, :] << low_width) + low_sum[part, None]
            approximate = (high_result[None, :] << low_width) + low_result[part, None]
            distance = np.abs(exact - approximate)
            weight = low_count[part, None] * high_count[None, :]
            errors += int(weight[distance != 0].sum())
            ed_sum += int((weight * distance).sum())
            red_sum += float((weight * distance / np.maximum(exact, 1)).sum())
            wce = max(wce, int(distance.max()))

    zero_red = float(results(bits, nab, cell, 0, 0))
    return Figures(bits, nab, cell, errors, ed_sum, red_sum, wce, zero_red)


# REPORTS
COLUMNS = ("NAB", "errors", "ER", "ED sum", "MED", "NMED", "RED sum", "MRED", "A=B=0 share", "WCE")


def table(bits, cell, nabs):
    rows = [COLUMNS]
    for nab in nabs:
        found = figures(bits, nab, cell)
        rows.append((str(nab), str(found.errors), f"{found.er:.6f}", str(found.ed_sum), f"{found.med:.4f}",
                     f"{found.nmed:.6e}", f"{found.red_sum:.6f}", f"{found.mred:.6e}",
                     f"{100 * found.zero_share:.2f}%", str(found.wce)))
    widths = [max(len(row[column]) for row in rows) for column in range(len(COLUMNS))]
    lines = [f"{LABELS[cell]}, {bits} bits, {1 << 2 * bits} operand pairs, R_max {2 * ((1 << bits) - 1)}"]
    lines += ["  ".join(field.rjust(width) for field, width in zip(row, widths)) for row in rows]
    return "\n".join(lines) + "\n"


def rst(bits, cells, nabs, command):
    lines = [
        f".. Generated by {command}; do not edit.",
        "",
        "Error model",
        "===========",
        "",
        "``amble_carry/errors.py`` models an n-bit ripple-carry adder bit by bit, with the same structure "
        "as ``rtl/rca8.v``. The low NAB bits are approximate cells of one kind, and the carry in of bit 0 "
        "is tied low (sg13g2_tielo). The bits from NAB up are full adders, and at NAB 0 bit 0 is a half adder. The "
        "model holds its own truth tables of InXA1, InXA2, InXA3, the full adder and the half adder, and "
        f"``tests/test_errors.py`` checks them against Table 1 of \"{PAPER}\".",
        "",
        "The low and high halves of the adder are run separately, the high half at both carries in. Their "
        "rows are joined by carry, with equal operand sums and results counted once, which gives the same "
        "sums as a run over every pair and keeps a 16-bit adder to seconds for each NAB.",
        "",
        "The rows in which each approximate cell differs from the full adder are the entries that Table 1 "
        "marks as errors, and their counts are those of Table 2 of the paper.",
        "",
    ]
    wrong = {cell: erroneous_rows(cell) for cell in cells}
    lines += list_table(("cell", "erroneous S rows", "erroneous CO rows"),
                        [(LABELS[cell], wrong[cell]["S"], wrong[cell]["CO"]) for cell in cells])
    lines += [
        "",
        "Figures",
        "-------",
        "",
        "We add every pair of operands A and B. The exact sum is R = A + B, and the approximate result "
        "R_hat includes CO.",
        "",
    ]
    lines += list_table(("figure", "definition"), [
        ("ER", "share of pairs for which R_hat differs from R"),
        ("ED", "\\|R - R_hat\\|"),
        ("NMED", "mean ED divided by R_max = 2 (2^n - 1)"),
        ("MRED", "mean of ED / max(R, 1)"),
        ("WCE", "largest ED"),
    ])
    lines += [
        "",
        "The pair A = B = 0 enters MRED with a divisor of 1. InXA3 turns 0 + 0 into 2^NAB - 1, so that one "
        "pair has a RED of 2^NAB - 1, and its share of MRED is given in parentheses beside MRED.",
        "",
        f"The tables below are for {bits} bits ({1 << 2 * bits} pairs, R_max {2 * ((1 << bits) - 1)}). They "
        f"were made by one run of the model with ``{command}``. The Icarus testbench "
        "``tests/bench/error_sweep.v`` sweeps every pair through ``rca8`` at every KIND and NAB, and "
        "``tests/test_errors.py`` checks that it reproduces the error counts and ED sums exactly and MRED "
        "to within 1e-9.",
    ]

    # ONE TABLE A CELL
    for cell in cells:
        title = f"{LABELS[cell]} (KIND {CELLS.index(cell) + 1})"
        lines += [
            "",
            title,
            "~" * len(title),
            "",
        ]
        rows = []
        for nab in nabs:
            found = figures(bits, nab, cell)
            rows.append((nab, f"{found.er:.4f}", f"{found.nmed:.3e}",
                         f"{found.mred:.3e} ({100 * found.zero_share:.1f}%)", found.wce))
        lines += list_table(("NAB", "ER", "NMED", "MRED (A = B = 0 share)", "WCE"), rows)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m amble_carry.errors")
    parser.add_argument("--bits", type=int, default=8, help=f"adder width, 1 to {MAX_BITS}")
    parser.add_argument("--cell", choices=CELLS, help="approximate cell, all three when left out")
    parser.add_argument("--nab", type=int, help="one NAB only, 0 to --bits")
    parser.add_argument("--rst", action="store_true", help="write the reStructuredText note of doc/errors.rst")
    parser.add_argument("--out", help="file to write in place of standard output")
    args = parser.parse_args(argv)
    if not 1 <= args.bits <= MAX_BITS:
        parser.error(f"--bits {args.bits} is out of range, expected 1 to {MAX_BITS}")
    if args.nab is not None and not 0 <= args.nab <= args.bits:
        parser.error(f"--nab {args.nab} is out of range for {args.bits} bits, expected 0 to {args.bits}")

    cells = [args.cell] if args.cell else list(CELLS)
    nabs = [args.nab] if args.nab is not None else list(range(args.bits + 1))
    if args.rst:
        command = " ".join(["python -m amble_carry.errors", *(argv if argv is not None else sys.argv[1:])])
        text = rst(args.bits, cells, nabs, command)
    else:
        text = "\n".join(table(args.bits, cell, nabs) for cell in cells)
    if args.out:
        with open(args.out, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
