import os
import re

TABLE1 = os.path.join("tests", "fixtures", "inexact_adders_table1.txt")

INPUTS = ("X", "Y", "CI")
EXACT = ("S", "CO")
INEXACT = ("inxa1", "inxa2", "inxa3")
HEADER = ["X", "Y", "C_{in}", "Sum", "C_{out}", "InXA1", "InXA2", "InXA3"]
CORRECT = "\u2713"     # check mark
ERROR = "*"
ROWS = 8
FIELDS = 11


class TableError(ValueError):
    pass


def inexact_columns():
    return [f"{family}_{pin}" for family in INEXACT for pin in EXACT]


def table1(path=TABLE1):
    """Rows of Table 1, in the order of the paper.

    Each row maps X, Y, CI, the exact S and CO, and inxa1_S, inxa1_CO and so on to 0 or 1.
    Its "errors" entry is the set of inexact columns that the paper marks with an asterisk.
    """
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TableError(f"{path}: cannot open ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise TableError(f"{path}: not UTF-8 text ({error.reason})") from None
    if not lines or not lines[0].startswith("Table 1."):
        raise TableError(f"{path}:1: does not start with the Table 1 caption")

    # HEADER AND ROWS
    header = False
    rows = []
    last = 1
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        last = number
        if not rows and not line[0].isdigit():
            fields = [field for field in line.split("\t") if field]
            if fields[0] == "X":
                if fields != HEADER:
                    raise TableError(f"{path}:{number}: column header {line!r} is not {' '.join(HEADER)}")
                header = True
            continue
        if not header:
            raise TableError(f"{path}:{number}: data row before the column header")
        rows.append((number, _row(path, number, line)))

    # ROW SET
    if len(rows) != ROWS:
        raise TableError(f"{path}:{last}: {len(rows)} data rows, Table 1 has {ROWS}")
    seen = {}
    for number, row in rows:
        key = tuple(row[pin] for pin in INPUTS)
        if key in seen:
            raise TableError(f"{path}:{number}: input row {_label(row)} repeats line {seen[key]}")
        seen[key] = number
    return [row for _number, row in rows]


def _row(path, number, line):
    fields = line.split("\t")
    if len(fields) != FIELDS:
        raise TableError(f"{path}:{number}: cannot read {line!r}, expected {FIELDS} tab-separated fields")
    plain = fields[:len(INPUTS + EXACT)]
    if any(field not in ("0", "1") for field in plain):
        raise TableError(f"{path}:{number}: cannot read {line!r}, inputs and exact outputs must be 0 or 1")
    row = {pin: int(field) for pin, field in zip(INPUTS + EXACT, plain)}
    errors = set()

    # INEXACT ENTRIES
    for column, field in zip(inexact_columns(), fields[len(plain):]):
        match = re.fullmatch(r"([01])(.*)", field)
        if not match:
            raise TableError(f"{path}:{number}: cannot read {column} entry {field!r} in {line!r}")
        value, mark = int(match.group(1)), match.group(2)
        if not mark:
            raise TableError(f"{path}:{number}: {column} entry {field!r} carries no mark")
        if mark not in (CORRECT, ERROR):
            raise TableError(f"{path}:{number}: {column} entry {field!r} has mark {mark!r}, "
                             f"expected {CORRECT} or {ERROR}")
        exact = row[column.split("_")[1]]
        if mark == CORRECT and value != exact:
            raise TableError(f"{path}:{number}: {column} entry {field!r} is marked correct "
                             f"but the exact output is {exact}")
        if mark == ERROR and value == exact:
            raise TableError(f"{path}:{number}: {column} entry {field!r} is marked as an error "
                             f"but equals the exact output")
        row[column] = value
        if mark == ERROR:
            errors.add(column)
    row["errors"] = frozenset(errors)
    return row


def _label(row):
    return " ".join(f"{pin}={row[pin]}" for pin in INPUTS)
