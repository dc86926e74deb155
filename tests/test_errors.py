import os
import re
import time

import numpy as np
import pytest

from amble_carry import catalogue, error_bench, errors, paper, verilog

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE1 = os.path.join(ROOT, paper.TABLE1)


@pytest.fixture(scope="module")
def table():
    return paper.table1(TABLE1)


def all_pairs(bits):
    span = np.arange(1 << bits, dtype=np.int64)
    return (grid.ravel() for grid in np.meshgrid(span, span, indexing="ij"))


# TRUTH TABLES
def test_tables_follow_table1(table):
    for row in table:
        index = 4 * row["X"] + 2 * row["Y"] + row["CI"]
        inputs = f"X={row['X']} Y={row['Y']} CI={row['CI']}"
        assert errors.TABLES["fa"][index] == (row["S"], row["CO"]), f"full adder differs at {inputs}"
        for cell in errors.CELLS:
            assert errors.TABLES[cell][index] == (row[f"{cell}_S"], row[f"{cell}_CO"]), f"{cell} differs at {inputs}"
        if row["CI"] == 0:
            assert errors.TABLES["ha"][index // 2] == (row["S"], row["CO"]), f"half adder differs at {inputs}"


@pytest.mark.parametrize("cell", errors.CELLS)
def test_erroneous_rows_follow_the_marks(cell, table):
    marked = {pin: sum(f"{cell}_{pin}" in row["errors"] for row in table) for pin in paper.EXACT}
    assert errors.erroneous_rows(cell) == marked


# CORNER PAIRS
@pytest.mark.parametrize("kind", sorted(errors.KINDS))
@pytest.mark.parametrize("nab", [0, 1, 4, 8])
def test_zero_plus_zero(kind, nab):
    cell = errors.KINDS[kind]
    expected = (1 << nab) - 1 if cell == "inxa3" else 0
    assert int(errors.results(8, nab, cell, 0, 0)) == expected
    assert errors.figures(8, nab, cell).zero_red == expected


def test_largest_pair_with_inxa1():
    found = errors.figures(8, 8, "inxa1")
    assert int(errors.results(8, 8, "inxa1", 255, 255)) == 0
    assert found.r_max == 510
    assert found.wce == found.r_max


def test_inxa2_is_exact_at_nab_1():
    assert errors.figures(8, 1, "inxa2").er == 0


@pytest.mark.parametrize("cell", errors.CELLS)
def test_nab_0_is_exact(cell):
    a, b = all_pairs(8)
    assert np.array_equal(errors.results(8, 0, cell, a, b), a + b)


@pytest.mark.parametrize("bits", [1, 2, 3, 5])
def test_joined_halves_match_every_pair(bits):
    a, b = all_pairs(bits)
    exact = a + b
    for cell in errors.CELLS:
        for nab in range(bits + 1):
            distance = np.abs(exact - errors.results(bits, nab, cell, a, b))
            found = errors.figures(bits, nab, cell)
            assert (found.errors, found.ed_sum, found.wce) == (
                int((distance != 0).sum()), int(distance.sum()), int(distance.max())), f"{cell} at NAB {nab}"
            assert found.red_sum == pytest.approx(float((distance / np.maximum(exact, 1)).sum()), rel=1e-12)


# ICARUS SWEEP
def test_icarus_sweep_matches_the_model(tmp_path, capsys, record_property):
    # The views are generated afresh from the catalogue, so that a fault in a cell function shows here
    # too. The committed views are held equal to them by tests/test_catalogue.py.
    verilog.write(str(tmp_path / "views"), catalogue.cells())
    start = time.monotonic()
    sums = error_bench.run(str(tmp_path), views=str(tmp_path / "views"))
    seconds = time.monotonic() - start
    record_property("sweep_seconds", round(seconds, 1))
    with capsys.disabled():
        print(f"\nIcarus error sweep of {len(sums)} configurations: {seconds:.1f} s")

    for kind, nab in error_bench.CONFIGURATIONS:
        found = errors.figures(8, nab, errors.KINDS[kind])
        swept = sums[(kind, nab)]
        assert (swept.errors, swept.ed_sum) == (found.errors, found.ed_sum), f"KIND {kind} NAB {nab}"
        assert swept.mred == pytest.approx(found.mred, abs=1e-9), f"KIND {kind} NAB {nab}"


def sweep_lines(configurations=error_bench.CONFIGURATIONS):
    lines = []
    for kind, nab in configurations:
        found = errors.figures(8, nab, errors.KINDS[kind])
        lines.append(f"config kind={kind} nab={nab} errors={found.errors} ed_sum={found.ed_sum} "
                     f"red_sum={found.red_sum:.15e}")
    return lines + [f"done {len(configurations)}"]


def test_sweep_text_reads():
    assert len(error_bench.parse("\n".join(sweep_lines()))) == len(error_bench.CONFIGURATIONS)


def test_sweep_missing_line_fails():
    lines = sweep_lines()
    del lines[12]
    with pytest.raises(error_bench.BenchError, match=r"1 of 27 configurations missing \(KIND 2 NAB 3\)"):
        error_bench.parse("\n".join(lines))


def test_sweep_garbled_line_fails():
    lines = sweep_lines()
    lines[4] = lines[4].replace("ed_sum=", "ed_sum=x")
    with pytest.raises(error_bench.BenchError, match=r":5: cannot read 'config kind=1 nab=4 "):
        error_bench.parse("\n".join(lines))


def test_sweep_fewer_configurations_fails():
    text = "\n".join(sweep_lines(error_bench.CONFIGURATIONS[:9]))
    with pytest.raises(error_bench.BenchError, match=r"18 of 27 configurations missing \(KIND 2 NAB 0, "):
        error_bench.parse(text)


def test_sweep_missing_done_line_fails():
    with pytest.raises(error_bench.BenchError, match=r"no done line"):
        error_bench.parse("\n".join(sweep_lines()[:-1]))


# COMMAND LINE
@pytest.mark.parametrize("arguments, message", [
    pytest.param(["--bits", "8", "--cell", "inxa4"], r"invalid choice: 'inxa4'", id="unknown-cell"),
    pytest.param(["--bits", "0"], r"--bits 0 is out of range, expected 1 to 16", id="bits-low"),
    pytest.param(["--bits", "17"], r"--bits 17 is out of range, expected 1 to 16", id="bits-high"),
    pytest.param(["--bits", "8", "--nab", "9"], r"--nab 9 is out of range for 8 bits", id="nab-above-bits"),
])
def test_command_line_rejects(arguments, message, capsys):
    with pytest.raises(SystemExit) as stop:
        errors.main(arguments)
    assert stop.value.code == 2
    assert re.search(message, capsys.readouterr().err)


def test_committed_table_is_current(tmp_path):
    out = tmp_path / "errors.rst"
    assert errors.main(["--bits", "8", "--rst", "--out", str(out)]) == 0
    committed = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc", "errors.rst")
    # the generator names its own output path, which here is a temporary one
    assert out.read_text().replace(str(out), "doc/errors.rst") == open(committed).read()
