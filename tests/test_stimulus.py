import itertools

import pytest

from amble_carry import catalogue, stimulus


# THE WALK OF STATES
@pytest.mark.parametrize("count", [1, 2, 4, 8])
def test_sequence_holds_every_ordered_pair_once(count):
    order = stimulus.pairs_sequence(count)
    steps = list(zip(order, order[1:]))
    assert len(order) == count * count + 1 and order[0] == 0
    assert sorted(steps) == sorted(itertools.product(range(count), repeat=2))


def test_sequence_of_no_state_fails():
    with pytest.raises(stimulus.StimulusError, match="at least one state"):
        stimulus.pairs_sequence(0)


@pytest.mark.parametrize("name, real", [("amble_fa_1", 56), ("amble_ha_1", 12)])
def test_walk_changes_state_in_all_but_the_held_steps(name, real):
    states, order = stimulus.cell_sequence(catalogue.cell(name))
    assert len(stimulus.changes(order)) == real == len(states) * (len(states) - 1)


def test_changes_skip_a_state_followed_by_itself():
    assert stimulus.changes([0, 0, 3, 3, 0]) == [2, 4]


def test_source_stands_on_its_reference_node():
    states = [{"X": 0}, {"X": 1}]
    line = stimulus.pwl_source("x_src", states, [0, 1, 0], "X", "hold")
    assert line.startswith("vx_src x_src hold pwl(0 0 2e-09 0 2.02e-09 {vdd} 4e-09 {vdd} 4.02e-09 0)")


def test_transient_caps_the_step():
    assert stimulus.transient(1.3e-7, 4e-10, "method=gear") == [".option method=gear", ".tran 10p 1.3e-07 0 4e-10"]
    assert stimulus.transient(3.4e-8, 1e-12) == [".tran 10p 3.4e-08 0 1e-12"]


# READING THE SAMPLES
def test_missing_samples_fail(tmp_path):
    with pytest.raises(stimulus.StimulusError, match="no samples"):
        stimulus.read_samples(str(tmp_path / "samples.txt"), 1)


@pytest.mark.parametrize("text, message", [("0 0 1e-9\n", "3 numbers, not 2"), ("0 0\n1e-9 x\n", "cannot read"),
                                           ("0 0\n", "1 time points"), ("1e-9 0\n0 0\n", "go back")])
def test_garbled_samples_fail(tmp_path, text, message):
    path = tmp_path / "samples.txt"
    path.write_text(text)
    with pytest.raises(stimulus.StimulusError, match=message):
        stimulus.read_samples(str(path), 1)


def test_a_sample_missing_from_a_line_fails(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("0 0 0 0\n1e-9 1 1e-9\n")
    with pytest.raises(stimulus.StimulusError, match=":2: 3 numbers, not 4"):
        stimulus.read_samples(str(path), 2)


def test_samples_that_stop_before_the_walk_ends_fail(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("0 0\n1e-9 1\n1.99e-9 1\n")
    with pytest.raises(stimulus.StimulusError, match="before the walk ends"):
        stimulus.read_samples(str(path), 1, 2e-9)
    path.write_text("0 0\n1e-9 1\n2e-9 1\n")
    assert stimulus.read_samples(str(path), 1, 2e-9)[0][0] == [0.0, 1e-9, 2e-9]


def test_operating_point_values_by_name(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text(" 1.2 -2.5e-10  1.2 1.2\n")
    assert stimulus.read_point(str(path), ["supply", "x"]) == {"supply": -2.5e-10, "x": 1.2}


@pytest.mark.parametrize("text, message", [("", "0 rows"), ("1 2\n1 2\n", "2 rows"), ("1 2 3\n", "3 numbers"),
                                           ("1 nan?\n", "cannot read")])
def test_garbled_operating_point_fails(tmp_path, text, message):
    path = tmp_path / "point.txt"
    path.write_text(text)
    with pytest.raises(stimulus.StimulusError, match=message):
        stimulus.read_point(str(path), ["supply"])


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(stimulus.StimulusError, match="no values"):
        stimulus.read_point(str(tmp_path / "point.txt"), ["supply"])


def test_value_between_points_and_outside():
    assert stimulus.value_at([0.0, 1.0, 2.0], [0.0, 1.0, 0.5], 1.5) == pytest.approx(0.75)
    with pytest.raises(stimulus.StimulusError, match="outside the waveform"):
        stimulus.value_at([0.0, 1.0], [0.0, 1.0], 1.5)


def test_value_inside_an_interval_wider_than_one():
    assert stimulus.value_at([0.0, 2.0], [0.0, 1.0], 1.0) == pytest.approx(0.5)


def test_crossings_of_a_ramp():
    times, values = [0.0, 1e-9, 1.02e-9, 3e-9], [0.0, 0.0, 1.2, 1.2]
    assert stimulus.crossings(times, values, 0.6, 0, 3e-9) == pytest.approx([1.01e-9])
    assert stimulus.crossings(times, values, 0.6, 1.5e-9, 3e-9) == []


def test_charge_of_a_steady_current():
    # ngspice gives a delivering source a negative current
    assert stimulus.charge([0.0, 1e-9, 2e-9], [-1e-6, -1e-6, -1e-6], 0.5e-9, 2e-9) == pytest.approx(1.5e-15, rel=1e-9, abs=0)


def test_charge_of_a_window_whose_ends_fall_between_samples():
    # 1 uA rising to 3 uA over 0 to 2 ns; from 0.5 to 1.5 ns the current runs 1.5 to 2.5 uA, 2 fC
    times, currents = [0.0, 2e-9], [-1e-6, -3e-6]
    assert stimulus.charge(times, currents, 0.5e-9, 1.5e-9) == pytest.approx(2e-15, rel=1e-9, abs=0)
    assert stimulus.charge(times, currents, 0.5e-9) == pytest.approx(3.375e-15, rel=1e-9, abs=0)


def test_charge_of_a_window_that_starts_on_a_sample():
    # pytest.approx's default abs of 1e-12 would pass any charge of a few fC, so abs is set to 0
    times, currents = [0.0, 1e-9, 2e-9], [-4e-6, -2e-6, -1e-6]
    expected = 0.5 * (2e-6 + 1e-6) * (2e-9 - 1e-9)
    assert stimulus.charge(times, currents, 1e-9, 2e-9) == pytest.approx(expected, rel=1e-12, abs=0)


# THE KIT'S CELLS
def test_kit_ports_in_either_case(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    assert stimulus.kit_ports(str(path)) == {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}
    assert stimulus.kit_ports()["sg13g2_a21oi_1"] == ["Y", "A1", "A2", "B1", "VDD", "VSS"]


def test_kit_ports_of_a_missing_or_empty_netlist_fail(tmp_path):
    with pytest.raises(stimulus.StimulusError, match="No such file"):
        stimulus.kit_ports(str(tmp_path / "none.cdl"))
    (tmp_path / "empty.cdl").write_text("* nothing\n")
    with pytest.raises(stimulus.StimulusError, match="no .SUBCKT"):
        stimulus.kit_ports(str(tmp_path / "empty.cdl"))


# FAMILY DECKS
def test_decks_of_every_family_or_of_one(tmp_path):
    pattern = str(tmp_path / "deck_{family}.sp")
    assert stimulus.write_decks(pattern, lambda family: f"* {family}\n", ["fa", "ha"]) == \
        [pattern.format(family="fa"), pattern.format(family="ha")]
    assert open(pattern.format(family="ha")).read() == "* ha\n"
    assert stimulus.write_decks(pattern, lambda family: "", ["fa", "ha"], "ha", str(tmp_path / "one.sp")) == \
        [str(tmp_path / "one.sp")]
    with pytest.raises(stimulus.StimulusError, match="one --family"):
        stimulus.write_decks(pattern, lambda family: "", ["fa"], None, str(tmp_path / "one.sp"))


def test_a_post_step_needs_its_run_and_one_family(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp/run")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert stimulus.post_run("fa") == ("/tmp/run", 1.2)
    with pytest.raises(stimulus.StimulusError, match="one --family"):
        stimulus.post_run(None)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(stimulus.StimulusError, match="must be set"):
        stimulus.post_run("fa")
