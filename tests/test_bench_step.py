import os

import pytest

from amble_carry import bench_step, compare, swing

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.mark.parametrize("first, second", [(0.3e-12, 0.9e-12), (0.9e-12, 0.3e-12)])
def test_largest_gap_whatever_the_order(first, second):
    reference = {"a": 10e-12, "b": 20e-12}
    candidate = {"a": 10e-12 + first, "b": 20e-12 - second}
    gap, key = bench_step.largest_gap(candidate, reference)
    assert gap == pytest.approx(0.9e-12) and key == ("b" if second > first else "a")


def test_runs_that_read_different_things_fail():
    with pytest.raises(bench_step.StudyError, match="read different things"):
        bench_step.largest_gap({"a": 1.0}, {"a": 1.0, "b": 2.0})
    with pytest.raises(bench_step.StudyError, match="no reading"):
        bench_step.largest_gap({}, {})


def row(bench, gap):
    found = {"bench": bench, "family": "fa", "corner": "slow_1p08V_125C", "temp": 125}
    found["edge" if bench == "compare" else "level"] = (gap, ("amble_fa_1", "S"))
    return found


@pytest.mark.parametrize("bench, gap, missed", [("compare", 1.001e-12, True), ("compare", 0.999e-12, False),
                                                ("swing", 1.081e-3, True), ("swing", 1.079e-3, False)])
def test_a_gap_just_past_its_limit_is_named(bench, gap, missed):
    found = bench_step.misses([row(bench, gap)], {"slow_1p08V_125C": 1.08})
    assert bool(found) is missed


def test_deck_cells_are_its_instances():
    text = "* title\nxbuf a b vdd vss sg13g2_buf_1\nxdut a b c d vdd vss amble_ha_1\nvdd vdd 0 1.2\n"
    assert bench_step.subcircuits(text) == ["amble_ha_1", "sg13g2_buf_1"]


def test_deck_of_a_cell_never_extracted_fails(tmp_path):
    text = "* title\nxdut a b vdd vss nokit_cell\n.control\nrun\n.endc\n.end\n"
    with pytest.raises(bench_step.StudyError, match="no extracted netlist of nokit_cell"):
        bench_step.run_deck(tmp_path, text, "tt", 1.2, 27, str(tmp_path))


def test_study_runs_every_setting_of_every_family():
    found = bench_step.jobs(["amble_fa_1", "amble_ha_1"])
    # per family: 3 compare settings at 3 temperatures, 2 swing settings at 3 corners and 3 temperatures
    assert len(found) == 2 * (3 * 3 + 2 * 3 * 3)
    assert {entry[1] for entry in found} == {"fa", "ha"}


def test_run_that_left_no_files_fails(tmp_path):
    with pytest.raises(bench_step.StudyError, match="No such file"):
        bench_step.read_run(str(tmp_path), "swing", ["amble_ha_1"], 1.2)


def test_study_runs_the_benches_own_decks(tmp_path, monkeypatch):
    decks = []

    def record(folder, text, *rest):
        decks.append(text)
        raise bench_step.StudyError("recorded")

    monkeypatch.setattr(bench_step, "run_deck", record)
    found = bench_step.jobs(["amble_ha_1", "amble_ha_2"])
    for bench in ("compare", "swing"):
        entry = next(entry for entry in found if entry[0] == bench and entry[4] == "bench")
        assert bench_step.job((str(tmp_path), entry))[3].endswith("recorded")
    committed = [os.path.join(ROOT, module.BENCHES.format(family="ha")) for module in (compare, swing)]
    assert decks == [open(path).read() for path in committed]
