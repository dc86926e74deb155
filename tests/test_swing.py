import os
import subprocess

import pytest

from amble_carry import bench_step, catalogue, layout, stimulus, swing
from amble_carry.characterise import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


# THE DECKS (one a family)
@pytest.mark.parametrize("family", list(layout.drawn_families()))
def test_each_familys_deck_is_generated_and_holds_only_its_cells(family):
    names = layout.drawn_families()[family]
    with open(os.path.join(ROOT, swing.BENCHES.format(family=family))) as handle:
        text = handle.read()
    assert text == swing.family_deck(family)
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert [words[0] for words in instances if words[0].startswith("xdut_")] == [f"xdut_{name}" for name in names]
    for name in names:
        cell = catalogue.cell(name)
        dut, = [words for words in instances if words[0] == f"xdut_{name}"]
        assert dut[1:] == [f"{name}_{pin}".lower() for pin in cell.inputs + cell.outputs] + ["vdd", "vss", name]
    assert {words[-1] for words in instances} == set(names) | {"sg13g2_buf_1", "sg13g2_inv_1"}
    others = [name for name in layout.drawn_cells() if name not in names]
    assert others and not [name for name in others if name in text]


def test_deck_of_two_families_fails():
    with pytest.raises(swing.SwingError, match="one family, not fa, ha"):
        swing.deck(["amble_fa_1", "amble_ha_2"])


# THE STEP (the bench's large cap against the first bench's 10 ps, one family at the slow corner)
def family_levels(folder, family, setting):
    folder.mkdir()
    _, cost = bench_step.run_deck(folder, swing.family_deck(family, **setting), "ss", 1.08, 125,
                                  os.path.join(ROOT, bench_step.EXTRACTED))
    return bench_step.swing_readings(str(folder), layout.drawn_families()[family]), cost


def test_levels_at_the_benchs_step_hold_to_10_ps(tmp_path):
    names = layout.drawn_families()["fa"]
    levels, cost = family_levels(tmp_path / "bench", "fa", {})
    reference, reference_cost = family_levels(tmp_path / "reference", "fa", swing.REFERENCE)
    gap, key = bench_step.largest_gap(levels, reference)
    print(f"fa family, slow corner, 125 C: {len(levels)} levels, the largest {gap * 1e3:.3f} mV ({key}) from the "
          f"10 ps run; {cost['points']} time points against {reference_cost['points']}")
    assert len(levels) == 2 * 2 * 65
    assert gap <= bench_step.LEVEL_LIMIT * 1.08
    assert cost["points"] * 5 < reference_cost["points"]


# PICKING THE LEVELS
@pytest.mark.parametrize("first, second", [(1.14, 1.164), (1.164, 1.14)])
def test_lowest_one_whatever_the_order(first, second):
    readings = [(1, first), (0, 0.0), (1, second), (0, 0.012)]
    one, zero = swing.levels(readings, 1.2)
    assert one == pytest.approx(95.0) and zero == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [(0.06, 0.012), (0.012, 0.06)])
def test_highest_zero_whatever_the_order(first, second):
    one, zero = swing.levels([(0, first), (1, 1.2), (0, second)], 1.2)
    assert zero == pytest.approx(5.0) and one == pytest.approx(100.0)


def test_levels_need_a_one_and_a_zero():
    with pytest.raises(swing.SwingError, match="0 readings of a 1"):
        swing.levels([(0, 0.0)], 1.2)


# MISSES (the specification's rows: a 1 from 90 to 105%, a 0 from -5 to 10%)
@pytest.mark.parametrize("level, value, missed", [
    ("one", 89.9, True), ("one", 90.0, False), ("one", 105.1, True), ("one", 105.0, False),
    ("zero", 10.1, True), ("zero", 10.0, False), ("zero", -5.1, True), ("zero", -5.0, False),
])
def test_a_level_just_past_a_limit_is_a_miss(level, value, missed):
    bounds = swing.limits(os.path.join(ROOT, swing.LIMITS))
    found = swing.misses([("amble_fa_1", level, "typ_1p20V_27C temp=27", value)], bounds)
    assert bool(found) is missed


def test_limits_without_swing_rows_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "x"\nfigure = "compare_fa.x"\nmax = 1\n')
    with pytest.raises(swing.SwingError, match="no swing rows"):
        swing.limits(str(path))


def test_limits_of_a_cell_from_another_familys_bench_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "x"\nfigure = "swing_fa.amble_ha_1_one_pct"\nmin = 90\nmax = 105\n')
    with pytest.raises(swing.SwingError, match="reads amble_ha_1 from swing_fa, not swing_ha"):
        swing.limits(str(path))


def test_limits_hold_every_drawn_cell():
    bounds = swing.limits(os.path.join(ROOT, swing.LIMITS))
    assert {cell for cell, _ in bounds} == set(layout.drawn_cells())


# READING THE SAMPLES
def write_samples(path, columns):
    lines = []
    for index in range(len(columns[0])):
        lines.append(" ".join(f"{time:.6e} {value:.6e}" for time, value in (column[index] for column in columns)))
    path.write_text("\n".join(lines) + "\n")


def ideal_waves(cell, vdd, degrade=None):
    """Ideal output waveforms of a cell over the bench's sequence; degrade = (pin, state index, volts)."""
    states, order = stimulus.cell_sequence(cell)
    columns = []
    for pin in cell.outputs:
        column = []
        for index, state in enumerate(order):
            volts = vdd * catalogue.evaluate(cell, states[state])[pin]
            if degrade and degrade[0] == pin and degrade[1] == index:
                volts = degrade[2]
            column += [(index * stimulus.STEP + 1e-10, volts), ((index + 1) * stimulus.STEP, volts)]
        columns.append(column)
    return columns


def test_post_reads_the_levels_of_each_cell(tmp_path):
    cell = catalogue.cell("amble_inxa3_1")
    write_samples(tmp_path / swing.SAMPLES, ideal_waves(cell, 1.2, ("S", 5, 1.08)))
    lines = swing.post(str(tmp_path), 1.2, ["amble_inxa3_1"])
    # state 5 of the sequence is 000 -> S = 1, read at 1.08 V: 90% of VDD
    assert stimulus.pairs_sequence(8)[5] == 0
    assert lines == ["amble_inxa3_1_one_pct = 90.0000", "amble_inxa3_1_zero_pct = 0.0000"]


def test_post_with_too_few_columns_fails(tmp_path):
    cell = catalogue.cell("amble_inxa3_1")
    write_samples(tmp_path / swing.SAMPLES, ideal_waves(cell, 1.2)[:1])
    with pytest.raises(stimulus.StimulusError, match="2 numbers, not 4"):
        swing.post(str(tmp_path), 1.2, ["amble_inxa3_1"])


# THE PLANTED CASE: a single NMOS pass device at the output, slow corner
def test_planted_pass_device_is_a_miss(tmp_path):
    deck = open(os.path.join(CASES, "swing_nmos_pass.sp")).read()
    (tmp_path / "case.sp").write_text(deck)
    spice.spiceinit(str(tmp_path))
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout[-2000:]
    measured = spice.measures(result.stdout, ["out_one", "out_zero"], "case.sp")
    (times, values), = stimulus.read_samples(str(tmp_path / swing.SAMPLES), 1)
    # the bench's reading against ngspice's own measure at the same moments (a second method)
    assert stimulus.value_at(times, values, 5.999e-9) == pytest.approx(measured["out_one"], abs=5e-4)
    assert stimulus.value_at(times, values, 3.999e-9) == pytest.approx(measured["out_zero"], abs=5e-4)
    # input 0 1 0 1 0, output its inverse; the first state settles from the operating point
    readings = [(1 - bit, stimulus.value_at(times, values, (index + 1) * stimulus.STEP - stimulus.SETTLED))
                for index, bit in enumerate((0, 1, 0, 1, 0))]
    one, zero = swing.levels(readings, 1.08)
    # a 1 passed by the NMOS stops a threshold voltage under VDD: 0.66 V of 1.08 V here
    assert 50 < one < 70
    assert zero < 1
    bounds = swing.limits(os.path.join(ROOT, swing.LIMITS))
    assert swing.misses([("amble_fa_1", "one", "slow_1p08V_125C temp=125", one)], bounds)


# THE DATASHEET PAGE
def write_run(folder, values, rows=("amble_fa_1_one", "amble_fa_1_zero")):
    import json
    spec = {"items": [{"name": row, "status": "pass", "text": "met"} for row in rows]}
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": spec}}))
    (folder / "spec").mkdir()
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},% of VDD,layout" for row, where, value in values]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return str(folder / "report.json")


def test_page_lists_levels_and_no_miss(tmp_path):
    path = write_run(tmp_path, [("amble_fa_1_one", "typ_1p20V_27C temp=125", 99.9998),
                                ("amble_fa_1_one", "typ_1p20V_27C temp=-40", 99.9999),
                                ("amble_fa_1_zero", "typ_1p20V_27C temp=-40", 0.0001),
                                ("amble_fa_1_zero", "typ_1p20V_27C temp=125", 0.0014)])
    text = swing.page(swing.report_levels(path), swing.limits(os.path.join(ROOT, swing.LIMITS)), path, "run")
    assert text.startswith(".. Generated by amble_carry.swing")
    # temperatures in numeric order
    assert text.index("temp=-40") < text.index("temp=125")
    assert "None." in text


def test_page_names_a_miss(tmp_path):
    path = write_run(tmp_path, [("amble_fa_1_one", "slow_1p08V_125C temp=125", 89.9),
                                ("amble_fa_1_zero", "slow_1p08V_125C temp=125", 0.0)])
    text = swing.page(swing.report_levels(path), swing.limits(os.path.join(ROOT, swing.LIMITS)), path, "run")
    assert "* amble_fa_1: lowest 1 of 89.9000% at slow_1p08V_125C temp=125, outside 90 to 105" in text


def test_run_without_values_fails(tmp_path):
    path = write_run(tmp_path, [("amble_fa_1_one", "typ_1p20V_27C temp=27", 100.0)])
    with pytest.raises(swing.SwingError, match="no values of amble_fa_1_zero"):
        swing.report_levels(path)


def test_garbled_values_fail(tmp_path):
    path = write_run(tmp_path, [("amble_fa_1_one", "typ_1p20V_27C temp=27", "x"),
                                ("amble_fa_1_zero", "typ_1p20V_27C temp=27", 0.0)])
    with pytest.raises(swing.SwingError, match="cannot read 'x'"):
        swing.report_levels(path)


def test_run_without_a_familys_levels_fails(tmp_path):
    path = write_run(tmp_path, [("amble_fa_1_one", "typ_1p20V_27C temp=27", 100.0),
                                ("amble_fa_1_zero", "typ_1p20V_27C temp=27", 0.0)])
    assert len(swing.report_levels(path, ["amble_fa_1"])) == 2
    with pytest.raises(swing.SwingError, match="measured no amble_ha_1_one, amble_ha_1_zero"):
        swing.report_levels(path, ["amble_fa_1", "amble_ha_1"])


def test_missing_report_fails(tmp_path):
    with pytest.raises(ValueError, match="report.json"):
        swing.report_levels(str(tmp_path / "report.json"))
