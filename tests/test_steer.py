import json
import os

import pytest

from amble_carry.characterise import arcs, core, liberty, spice, steer

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

RC = """* rc charged by a ramp
vs a 0 pwl(0 0 50p 0 150p 1 1.05n 1 1.15n 0)
r1 a out 1k
c1 out 0 100f
.end
"""


def rules(**changes):
    base = {"out": "out", "nodes": ["a"], "vdd": 1.0, "initial": [0.0, 1.0], "starts": [50e-12, 1.05e-9],
            "ramp": 100e-12, "fine": 2e-12, "coarse": 2e-9, "base": 2e-12, "ramp_steps": 20, "leave": 0.01,
            "settled": 0.01, "grow": 10, "kick": 1e-13, "node_step": 0.02, "ends": [1.05e-9, 2.05e-9]}
    base.update(changes)
    return base


def run(folder, lines, **changes):
    script = ["source deck.sp", "#steer " + json.dumps(rules(**changes)), "tran 1p 2.1n 0 2n", "#release"]
    return spice.run_steered(str(folder), RC, "\n".join(script + lines) + "\n")


def points(folder):
    rows = [line.split() for line in open(os.path.join(folder, "out.txt")) if line.strip()]
    return [float(row[0]) for row in rows], [float(row[1]) for row in rows]


# STEP RULES
def test_the_output_edge_takes_the_fine_step_and_the_tail_a_coarse_one(tmp_path):
    run(tmp_path, ["wrdata out.txt v(out)"])
    times, values = points(tmp_path)
    steps = [(times[index], times[index + 1] - times[index], values[index]) for index in range(len(times) - 1)]
    moving = [step for time, step, value in steps if 0.05e-9 < time < 0.5e-9 and 0.02 < value < 0.79]
    assert moving and max(moving) <= 2e-12 * (1 + 1e-9)
    # past 80%, a tenth of the output's own 20% to 80% time (about 14 ps here), then the coarse limit
    growing = [step for time, step, value in steps if 0.81 < value < 0.98 and time < 1e-9]
    assert 10e-12 < max(growing) < 20e-12
    tail = [step for time, step, value in steps if 0.7e-9 < time < 1.05e-9]
    assert max(tail) > 50e-12


def test_each_ramp_starts_with_the_kick_and_each_window_ends_on_a_point(tmp_path):
    run(tmp_path, ["wrdata out.txt v(out)"])
    times, _ = points(tmp_path)
    for start in (50e-12, 1.05e-9):
        index = min(range(len(times)), key=lambda point: abs(times[point] - start))
        assert times[index] == pytest.approx(start, abs=1e-18)
        assert times[index + 1] - times[index] == pytest.approx(1e-13, rel=1e-6)
    assert min(abs(time - 2.05e-9) for time in times) <= 1e-18


def test_node_rule_holds_every_node_to_its_share_of_vdd(tmp_path):
    def largest_jump(folder, node_step):
        # the ramp's own rule allows the whole 100 ps ramp, and the output counts as moving only at 50%
        run(folder, ["wrdata out.txt v(a)"], fine=1e-12, ramp_steps=1, leave=0.5, node_step=node_step)
        times, values = points(folder)
        return max(abs(values[index + 1] - values[index]) for index in range(len(times) - 1)
                   if 60e-12 < times[index] < 140e-12)

    assert largest_jump(tmp_path / "tenth", 0.1) <= 0.1 * 1.05
    assert largest_jump(tmp_path / "half", 0.5) > 0.2


# CHARGE AGAINST A HAND CALCULATION
def test_charge_of_the_source_is_c_times_the_capacitor_voltage(tmp_path):
    output = run(tmp_path, ["#charge q vs#branch 5e-11 1.05e-9", "meas tran vend find v(out) at=1.05e-9"])
    values = spice.measures(output.text, ["q", "vend"])
    # all of the source's charge sits on c1 at the window's end: 100 fF times about 1 V
    assert -values["q"] == pytest.approx(100e-15 * values["vend"], rel=1e-4)
    assert values["vend"] == pytest.approx(1.0, abs=1e-3)
    # a charge taken over half the window would be caught: c1 is still charging at 150 ps
    half = run(tmp_path / "half", ["#charge q vs#branch 5e-11 1.5e-10"])
    assert -spice.measures(half.text, ["q"])["q"] < 0.7 * -values["q"]


# FAILURES
def test_window_end_off_the_time_points_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not time points"):
        run(tmp_path, ["#charge q vs#branch 5e-11 1.0123e-9"])


def test_missing_vector_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no vector"):
        run(tmp_path, ["#charge q nothere#branch 5e-11 1.05e-9"])


def test_step_rule_of_zero_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="kick must be positive"):
        run(tmp_path, [], kick=0.0)


class Stopped:
    """A library whose transient ended at 1 ns."""

    def command(self, text):
        pass

    def vector(self, name):
        return [0.0, 0.5e-9, 1e-9]


def test_transient_that_stops_early_fails():
    with pytest.raises(steer.SteerError, match="before its stop time"):
        steer.transient(Stopped(), "tran 1p 2n 0 2n")
    steer.transient(Stopped(), "tran 1p 1n 0 2n")


def test_unknown_command_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such command"):
        run(tmp_path, ["frobnicate"])


def test_garbled_stop_time_fails(tmp_path):
    script = "source deck.sp\ntran 1p 2.1x 0 2n\n"
    with pytest.raises(spice.SpiceError, match="is not a number"):
        spice.run_steered(str(tmp_path), RC, script)


def test_missing_library_fails(monkeypatch):
    monkeypatch.setenv("NGSPICE_LIBRARY", "/nonexistent/libngspice.so")
    monkeypatch.setattr(steer, "LIBRARY", "/nonexistent/libngspice.so")
    monkeypatch.setattr(steer.ctypes.util, "find_library", lambda name: None)
    with pytest.raises(steer.SteerError, match="no ngspice shared library"):
        steer.library_path()


def test_runaway_transient_fails(tmp_path, monkeypatch):
    script = "source deck.sp\n#steer " + json.dumps(rules(coarse=1e-12)) + "\ntran 1p 2.1n 0 2n\n"
    (tmp_path / "limit").mkdir()
    # a copy of the runner whose step count limit is within this transient's 2,000 or so steps
    source = open(spice.STEER).read().replace("MOST_STEPS = 200000", "MOST_STEPS = 500")
    monkeypatch.setattr(spice, "STEER", str(tmp_path / "limit" / "steer.py"))
    # the copy finds the project's stimulus module through the path, not beside itself
    monkeypatch.setenv("PYTHONPATH", ROOT)
    (tmp_path / "limit" / "steer.py").write_text(source)
    with pytest.raises(spice.SpiceError, match="more than 500 steps"):
        spice.run_steered(str(tmp_path / "run"), RC, script)


def test_spice_numbers():
    assert steer.number("2n") == pytest.approx(2e-9)
    assert steer.number("2ns") == pytest.approx(2e-9)
    assert steer.number("1.5meg") == pytest.approx(1.5e6)
    assert steer.number("1.4922e-08") == pytest.approx(1.4922e-8)
    for garbled in ("fast", "2.1x", "1e"):
        with pytest.raises(steer.SteerError):
            steer.number(garbled)


# PICKS IN EITHER ORDER
def test_every_point_gets_the_same_picks_in_either_order():
    forward = spice.plan([0.0186, 2.5074], [0.001, 0.3], "ss")
    backward = spice.plan([2.5074, 0.0186], [0.3, 0.001], "ss")
    assert forward == backward
    assert forward[(0.0186, 0.001)]["fine"] != forward[(0.0186, 0.3)]["fine"]
    assert forward[(0.0186, 0.001)]["ramp"] != forward[(2.5074, 0.001)]["ramp"]


def test_every_load_of_a_slew_shares_the_window_of_the_largest():
    picks = spice.plan([0.0186], [0.001, 0.0648, 0.3], "ss")
    for pick in picks.values():
        assert pick["window"] == pytest.approx(0.0186e-9 / 0.6 + 0.8e-9 + 22e-9 * 0.3)
    assert picks[(0.0186, 0.001)]["fine"] == pytest.approx(5.3e-12)
    assert picks[(0.0186, 0.0648)]["fine"] == pytest.approx(24.44e-12)
    assert picks[(0.0186, 0.3)]["fine"] == pytest.approx(30e-12)


def test_unknown_process_has_no_window():
    with pytest.raises(KeyError):
        spice.plan([0.0186], [0.001], "nokit")


def test_two_points_give_the_same_figures_in_either_order(tmp_path):
    corner = [corner for corner in core.corners(os.path.join(ROOT, core.LIMITS)) if corner["process"] == "tt"][0]
    arc = [arc for arc in arcs.cell_arcs("amble_inxa2_1") if arc.name == "X_S_Y0_CI0"][0]
    netlist = os.path.join(ROOT, "build", "extracted", "amble_inxa2_1.spice")
    assert os.path.isfile(netlist), "run make extract first"
    slews = [0.0186, 0.3294]
    forward, _ = core.arc_points(arc, corner, netlist, slews, [0.001], str(tmp_path / "forward"))
    backward, _ = core.arc_points(arc, corner, netlist, slews[::-1], [0.001], str(tmp_path / "backward"))
    assert forward == backward[::-1]


def test_the_grid_is_the_kits():
    slews, loads = liberty.kit_grid()
    assert len(spice.plan(slews, loads, "tt")) == 49


def test_a_falling_edge_alone_matches_the_second_edge_of_both(tmp_path):
    corner = [corner for corner in core.corners(os.path.join(ROOT, core.LIMITS)) if corner["process"] == "tt"][0]
    arc = [arc for arc in arcs.cell_arcs("amble_inxa2_1") if arc.name == "X_S_Y0_CI0"][0]
    netlist = os.path.join(ROOT, "build", "extracted", "amble_inxa2_1.spice")
    assert os.path.isfile(netlist), "run make extract first"
    slews, loads = [0.0186, 0.3294], [0.001, 0.0648]
    both, _ = core.point_runs(arc, corner, netlist, slews, loads, [(1, 1, spice.EDGES)], str(tmp_path / "both"))
    alone, _ = core.point_runs(arc, corner, netlist, slews, loads, [(1, 1, ("second",))], str(tmp_path / "alone"))
    assert set(alone[(1, 1)]) == {"window", "second"}
    for figure in ("delay", "slew"):
        assert alone[(1, 1)]["second"][figure] == pytest.approx(both[(1, 1)]["second"][figure], rel=0.01)
    assert alone[(1, 1)]["second"]["output"] == both[(1, 1)]["second"]["output"] == "fall"
