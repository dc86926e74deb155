import itertools
import os
import re
import shutil
import subprocess

import pytest

from amble_carry import catalogue, paper, verilog

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE1 = os.path.join(ROOT, paper.TABLE1)
CASES = os.path.join(ROOT, "tests", "cases")
VIEWS = os.path.join(ROOT, "views", "verilog")
INEXACT = [name for name in catalogue.cells() if catalogue.cell(name).family in paper.INEXACT]


@pytest.fixture(scope="module")
def table():
    return paper.table1(TABLE1)


def columns(cell):
    if cell.family in paper.INEXACT:
        return {pin: f"{cell.family}_{pin}" for pin in cell.outputs}
    return {pin: pin for pin in cell.outputs}


def vectors(cell, table):
    # The half adder has no CI pin and takes the exact rows at CI = 0.
    rows = [row for row in table if all(pin in cell.inputs or row[pin] == 0 for pin in paper.INPUTS)]
    result = []
    for row in rows:
        inputs = {pin: row[pin] for pin in cell.inputs}
        result.append((inputs, {pin: row[column] for pin, column in columns(cell).items()}))
    assert sorted(tuple(inputs.values()) for inputs, _ in result) == list(
        itertools.product((0, 1), repeat=len(cell.inputs))), f"Table 1 does not cover every input of {cell.name}"
    return result


def label(inputs):
    return " ".join(f"{pin}={value}" for pin, value in inputs.items())


def compare(cell, source, actual, expected):
    for pin in cell.outputs:
        wrong = [label(inputs) for inputs, outputs in expected if actual[label(inputs)][pin] != str(outputs[pin])]
        assert not wrong, f"{cell.name} {pin} differs from Table 1 in the {source} at {', '.join(wrong)}"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH; Icarus Verilog is needed for the truth-table tests")
    return path


def simulate(cell, model, cases, folder):
    bench = os.path.join(folder, "bench.v")
    connections = ", ".join(f".{pin}({pin})" for pin in cell.inputs + cell.outputs)
    lines = [
        "`timescale 1ns/10ps",
        "module bench;",
        f"\treg {', '.join(cell.inputs)};",
        f"\twire {', '.join(cell.outputs)};",
        f"\t{cell.name} dut ({connections});",
        "\tinitial begin",
    ]
    shown = " ".join(f"{pin}=%b" for pin in cell.inputs + cell.outputs)
    for inputs, _ in cases:
        lines.append("\t\t" + " ".join(f"{pin} = 1'b{value};" for pin, value in inputs.items()))
        lines.append(f"\t\t#1 $display(\"vector {shown}\", {', '.join(cell.inputs + cell.outputs)});")
    lines += ["\tend", "endmodule", ""]
    with open(bench, "w") as handle:
        handle.write("\n".join(lines))

    image = os.path.join(folder, "bench.vvp")
    compiled = subprocess.run([tool("iverilog"), "-o", image, bench, model], capture_output=True, text=True)
    assert compiled.returncode == 0, f"iverilog failed on {model}:\n{compiled.stderr}"
    run = subprocess.run([tool("vvp"), "-n", image], capture_output=True, text=True)
    assert run.returncode == 0, f"vvp failed on {model}:\n{run.stderr}"

    # OUTPUTS BY INPUT VECTOR
    actual = {}
    for line in run.stdout.splitlines():
        if line.startswith("vector "):
            values = dict(re.findall(r"(\w+)=(\S+)", line))
            actual[label({pin: values[pin] for pin in cell.inputs})] = values
    assert sorted(actual) == sorted(label(inputs) for inputs, _ in cases), (
        f"the testbench of {cell.name} printed {len(actual)} of {len(cases)} vectors")
    return actual


# VERILOG VIEWS
@pytest.mark.parametrize("name", catalogue.cells())
def test_generated_view(name, table, tmp_path):
    cell = catalogue.cell(name)
    cases = vectors(cell, table)
    (model,) = verilog.write(str(tmp_path / "generated"), [name])
    compare(cell, "generated view", simulate(cell, model, cases, str(tmp_path)), cases)


@pytest.mark.parametrize("name", catalogue.cells())
def test_committed_view(name, table, tmp_path):
    cell = catalogue.cell(name)
    cases = vectors(cell, table)
    model = os.path.join(VIEWS, f"{name}.v")
    compare(cell, "committed view", simulate(cell, model, cases, str(tmp_path)), cases)


# CATALOGUE
@pytest.mark.parametrize("name", catalogue.cells())
def test_evaluate(name, table):
    cell = catalogue.cell(name)
    cases = vectors(cell, table)
    actual = {}
    for inputs, _ in cases:
        actual[label(inputs)] = {pin: str(value) for pin, value in catalogue.evaluate(cell, inputs).items()}
    compare(cell, "catalogue function", actual, cases)


@pytest.mark.parametrize("name", INEXACT)
def test_error_rows_follow_the_marks(name, table):
    cell = catalogue.cell(name)
    for pin, column in columns(cell).items():
        marked = [label({key: row[key] for key in paper.INPUTS}) for row in table if column in row["errors"]]
        wrong = [label({key: row[key] for key in paper.INPUTS}) for row in table
                 if catalogue.evaluate(cell, {key: row[key] for key in paper.INPUTS})[pin] != row[pin]]
        assert wrong == marked, (
            f"{name} {pin} differs from Table 1 in its error rows: the catalogue function errs in {len(wrong)} "
            f"({', '.join(wrong) or 'none'}), Table 1 marks {len(marked)} ({', '.join(marked) or 'none'})")


# TABLE 1 READER
def test_table1_rows(table):
    assert [tuple(row[pin] for pin in paper.INPUTS) for row in table] == list(itertools.product((0, 1), repeat=3))
    assert all(set(row) == set(paper.INPUTS + paper.EXACT) | set(paper.inexact_columns()) | {"errors"}
               for row in table)


def test_table1_garbled_line_fails():
    with pytest.raises(paper.TableError, match=r"table1_garbled\.txt:9: cannot read .*expected 11"):
        paper.table1(os.path.join(CASES, "table1_garbled.txt"))


def test_table1_missing_row_fails():
    with pytest.raises(paper.TableError, match=r"table1_short\.txt:12: 7 data rows, Table 1 has 8"):
        paper.table1(os.path.join(CASES, "table1_short.txt"))


def test_table1_extra_row_fails():
    with pytest.raises(paper.TableError, match=r"table1_long\.txt:14: 9 data rows, Table 1 has 8"):
        paper.table1(os.path.join(CASES, "table1_long.txt"))


def test_table1_missing_file_fails(tmp_path):
    with pytest.raises(paper.TableError, match=r"table1\.txt: cannot open"):
        paper.table1(str(tmp_path / "table1.txt"))


def edited(tmp_path, change):
    with open(TABLE1, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    change(lines)
    path = tmp_path / "table1.txt"
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    return str(path)


def replace(number, old, new):
    def change(lines):
        assert old in lines[number - 1]
        lines[number - 1] = lines[number - 1].replace(old, new, 1)
    return change


@pytest.mark.parametrize("change, message", [
    pytest.param(lambda lines: lines.pop(0), r"table1\.txt:1: does not start with the Table 1 caption",
                 id="no-caption"),
    pytest.param(lambda lines: lines.__delitem__(3), r"table1\.txt:5: data row before the column header",
                 id="no-column-header"),
    pytest.param(replace(6, "1*", "1?"), r"table1\.txt:6: inxa3_S entry '1\?' has mark '\?'", id="unknown-mark"),
    pytest.param(replace(6, "1*", "1"), r"table1\.txt:6: inxa3_S entry '1' carries no mark", id="no-mark"),
    pytest.param(replace(6, "1*", "1\u2713"), r"table1\.txt:6: inxa3_S entry .* is marked correct but the exact "
                 r"output is 0", id="wrong-entry-marked-correct"),
    pytest.param(replace(7, "1*", "0*"), r"table1\.txt:7: inxa1_CO entry '0\*' is marked as an error but equals",
                 id="right-entry-marked-as-error"),
    pytest.param(lambda lines: lines.__setitem__(12, lines[11]),
                 r"table1\.txt:13: input row X=1 Y=1 CI=0 repeats line 12", id="repeated-input-row"),
])
def test_table1_bad_entry_fails(tmp_path, change, message):
    with pytest.raises(paper.TableError, match=message):
        paper.table1(edited(tmp_path, change))
