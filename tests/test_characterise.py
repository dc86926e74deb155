import os
import re
import stat
import subprocess
import sys
import threading
import time

import pytest

from amble_carry import verilog
from amble_carry.characterise import arcs, core, liberty, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TYPICAL = os.path.join(ROOT, "views", "lib", "amble_carry_typ_1p20V_27C.lib")


# ARCS
def test_arc_counts_follow_the_functions():
    counts = {name: len(arcs.cell_arcs(name)) for name in ("amble_inxa1_1", "amble_inxa2_1", "amble_fa_1",
                                                            "amble_ha_1")}
    assert counts == {"amble_inxa1_1": 13, "amble_inxa2_1": 12, "amble_fa_1": 18, "amble_ha_1": 6}


def test_inxa1_carry_has_one_arc_without_when():
    carry = [arc for arc in arcs.cell_arcs("amble_inxa1_1") if arc.pin == "CO"]
    assert len(carry) == 1 and carry[0].related == "CI" and carry[0].when == ""
    assert carry[0].sense == "positive_unate"


def test_senses():
    fa = {(arc.related, arc.pin, arc.when): arc.sense for arc in arcs.cell_arcs("amble_fa_1")}
    assert fa[("X", "S", "!Y&!CI")] == "positive_unate"
    assert fa[("X", "S", "Y&!CI")] == "negative_unate"
    assert arcs.combined_sense([arc for arc in arcs.cell_arcs("amble_fa_1") if arc.pin == "S"
                                and arc.related == "X"]) == "non_unate"


def test_slowest_in_both_orders():
    first = [[1.0, 5.0], [3.0, 2.0]]
    second = [[2.0, 4.0], [3.5, 1.0]]
    expected = [[2.0, 5.0], [3.5, 2.0]]
    assert arcs.slowest([first, second]) == expected
    assert arcs.slowest([second, first]) == expected


def test_slowest_refuses_unequal_shapes():
    with pytest.raises(ValueError, match="different shapes"):
        arcs.slowest([[[1.0, 2.0]], [[1.0]]])


# NGSPICE OUTPUT
def test_measures_read_values():
    text = "delay_first_0       =  1.2e-10 targ= 2e-10 trig= 1e-10\nslew_first_0 = 3.0e-11\n"
    assert spice.measures(text, ["delay_first_0", "slew_first_0"]) == {"delay_first_0": 1.2e-10,
                                                                       "slew_first_0": 3.0e-11}


def test_failed_measure_fails():
    with pytest.raises(spice.SpiceError, match="delay_first_0 failed"):
        spice.measures("delay_first_0 = failed\n", ["delay_first_0"])


def test_missing_measure_fails():
    with pytest.raises(spice.SpiceError, match="slew_first_0 is missing"):
        spice.measures("delay_first_0 = 1e-10\n", ["delay_first_0", "slew_first_0"])


def test_garbled_measure_fails():
    with pytest.raises(spice.SpiceError, match="delay_first_0 failed"):
        spice.measures("delay_first_0 = 1.2e-1O\n", ["delay_first_0"])


def test_missing_leakage_current_fails():
    with pytest.raises(spice.SpiceError, match="no current for vhigh1"):
        spice.currents("i(vdd0) = -1e-10\ni(vhigh0) = 0\ni(vdd1) = -1e-10\n", 2)


# SIMULATOR WORK
RUSAGE = "Total iterations = 3567\nTransient iterations = 3547\nTransient timepoints = 1683\n"


def test_counts_read_the_rusage_report():
    assert spice.counts(RUSAGE) == {"iterations": 3567, "points": 1683}


def test_counts_take_the_last_report():
    assert spice.counts(RUSAGE.replace("3567", "10") + RUSAGE)["iterations"] == 3567


def test_missing_count_fails():
    with pytest.raises(spice.SpiceError, match="no 'Transient timepoints'"):
        spice.counts("Total iterations = 3567\n")


def test_garbled_count_fails():
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.counts(RUSAGE.replace("= 1683", "= 16B3"))


def test_work_weighs_iterations_by_transistors():
    output = spice.Output(RUSAGE, 2.5)
    assert spice.cost(output, 7 * 28, "deck") == {"processes": 1, "iterations": 3567, "points": 1683,
                                                 "work": 3567 * 196, "point_work": 1683 * 196, "seconds": 2.5}


def test_devices_count_the_transistors(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt c A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
                    "X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\nCw0 A VSS 1f\n.ends\n")
    assert spice.devices(str(path)) == 2


def test_netlist_without_transistors_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt c A Y\nCw0 A Y 1f\n.ends\n")
    with pytest.raises(spice.SpiceError, match="no sg13 transistor"):
        spice.devices(str(path))


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()

    def install(body):
        script = folder / "ngspice"
        script.write_text("#!/bin/sh\n" + body + "\n")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
        monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return install


def test_nonzero_exit_fails(fake_ngspice, tmp_path):
    fake_ngspice("echo 'delay_first_0 = 1e-10'\nexit 3")
    with pytest.raises(spice.SpiceError, match="exited with 3"):
        spice.run(str(tmp_path / "run"), "* deck\n.end\n")


def test_error_line_fails(fake_ngspice, tmp_path):
    fake_ngspice("echo 'Error: unknown subckt: xamble'\nexit 0")
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run(str(tmp_path / "run"), "* deck\n.end\n")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(str(tmp_path / "run"), "* deck\n.end\n")


def test_corners_without_any_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n')
    with pytest.raises(ValueError, match="no \\[\\[corner\\]\\]"):
        core.corners(str(path))


def test_corners_come_slow_and_fast_first():
    assert [corner["process"] for corner in core.corners(os.path.join(ROOT, core.LIMITS))] == ["ss", "ff", "tt"]


# COUNTS AGAINST A SECOND COUNT
RC_DECK = """* two transients of one rc
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.control
tran 10p 4n 0 20p
alter c1 = 2e-12
tran 10p 8n 0 20p
rusage all
.endc
.end
"""


def test_time_points_equal_the_rows_of_every_transient(tmp_path):
    output = spice.run(str(tmp_path / "run"), RC_DECK)
    rows = [int(value) for value in re.findall(r"No\. of Data Rows : (\d+)", output.text)]
    assert len(rows) == 2
    assert spice.counts(output.text)["points"] == sum(rows)


def test_cpu_seconds_of_a_run_that_burns_half_a_second(fake_ngspice, tmp_path):
    """CPU time, not wall time: a busy child of 0.5 CPU seconds reads about 0.5 s on any load."""
    # the interpreter itself, not a launcher script, whose own start would count too
    fake_ngspice(f'{sys.executable} -S -c "import time\nstart = time.process_time()\n'
                 'while time.process_time() - start < 0.5: pass"')
    output = spice.run(str(tmp_path / "run"), "* deck\n.end\n")
    assert 0.45 <= output.seconds <= 0.8


# NO LIMIT BY COUNT
def test_ngspice_offers_no_transient_iteration_limit(tmp_path):
    """The characteriser has no time-out because ngspice has no total limit to use in its place."""
    deck = "* itl5\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.option itl5=10\n.tran 10p 2n\n.end\n"
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert "option itl5 is currently unsupported" in result.stdout + result.stderr


# ONE THREAD A RUN
def test_characterisation_ngspice_runs_one_thread(tmp_path):
    corner = [corner for corner in core.corners(os.path.join(ROOT, core.LIMITS)) if corner["process"] == "tt"][0]
    arc = [arc for arc in arcs.cell_arcs("amble_fa_1") if arc.name == "X_S_Y0_CI0"][0]
    netlist = os.path.join(ROOT, "build", "extracted", "amble_fa_1.spice")
    assert os.path.isfile(netlist), "run make extract first"
    counts = []

    def watch(process):
        def sample():
            while process.poll() is None:
                try:
                    counts.append(len(os.listdir(f"/proc/{process.pid}/task")))
                except FileNotFoundError:
                    break
                time.sleep(0.05)
        threading.Thread(target=sample, daemon=True).start()

    core.arc_points(arc, corner, netlist, [0.0186], [0.001, 0.3], str(tmp_path / "run"), started=watch)
    time.sleep(0.1)
    assert counts, "ngspice ended before its threads could be counted"
    assert max(counts) == 1


# A SECOND DECK
def test_one_point_against_a_separate_deck(tmp_path):
    """X rising into S of amble_fa_1 with Y and CI low, at slew 329.4 ps and 64.8 fF."""
    deck = open(os.path.join(ROOT, "benches", "fa_point.sp")).read()
    deck = deck.replace("../build/extracted", os.path.join(ROOT, "build", "extracted"))
    (tmp_path / "fa_point.sp").write_text(deck)
    spice.spiceinit(str(tmp_path))
    result = subprocess.run(["ngspice", "-b", "fa_point.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"), timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    measured = spice.measures(result.stdout, ["s_rise_delay", "s_rise_slew"], "fa_point.sp")

    # the when arc's table holds the probe's sub-grid, in which this point is the middle one
    slews, loads = liberty.kit_grid()
    point = (arcs.SUBGRID.index(slews.index(0.3294)), arcs.SUBGRID.index(loads.index(0.0648)))
    text = open(TYPICAL).read()
    cell = text[text.index("cell (amble_fa_1)"):]
    block = re.search(r'related_pin : "X";\s*when : "!Y&!CI";.*?\n      \}', cell, re.S).group(0)
    tables = verilog.groups(block, "amble_fa_1 X to S")
    rise = verilog.table_value(tables, "cell_rise", point, "amble_fa_1")
    fall = verilog.table_value(tables, "cell_fall", point, "amble_fa_1")
    transition = verilog.table_value(tables, "rise_transition", point, "amble_fa_1")
    assert abs(rise - measured["s_rise_delay"] * 1e9) <= 0.03 * rise
    assert abs(transition - measured["s_rise_slew"] * 1e9) <= 0.03 * transition
    # a swapped edge would be caught: the falling table differs by more than the tolerance here
    assert abs(fall - measured["s_rise_delay"] * 1e9) > 0.03 * rise


# VERILOG TIMING
def test_specify_delays_lie_inside_their_tables():
    delays = verilog.liberty_delays(TYPICAL)
    text = open(os.path.join(ROOT, "views", "verilog", "amble_fa_1.v")).read()
    for (related, pin), (rise, fall) in delays["amble_fa_1"].items():
        assert f"({related} *> {pin}) = ({rise:.4f}, {fall:.4f});" in text


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "broken.lib"
    path.write_text("library (broken) {\n  cell (amble_fa_1) {\n")
    with pytest.raises(verilog.LibertyError, match="not closed"):
        verilog.liberty_delays(str(path))


# TABLES FROM RAW POINTS
def test_energy_takes_off_leakage_and_the_charged_load():
    corner = {"name": "typ", "process": "tt", "vdd": 1.2, "temp": 27}
    arc = [arc for arc in arcs.cell_arcs("amble_fa_1") if arc.name == "X_S_Y0_CI0"][0]
    edge = {"delay": 0.1, "slew": 0.05, "supply_charge": 50e-15, "input_charge": 6e-15}
    result = [{"window": 1e-9, "first": {**edge, "output": "rise"}, "second": {**edge, "output": "fall"}}]
    leakage = {tuple(sorted({"X": x, "Y": 0, "CI": 0}.items())): picowatts
               for x, picowatts in ((1, 200e3), (0, 100e3))}
    tables, charge = core.tables(arc, corner, [result], leakage, [0.01])
    # rise, in pJ: 50 fC * 1.2 V = 60 fJ, less 200 nW over 1 ns (0.2 fJ), less 10 fF * 1.44 V2 (14.4 fJ)
    assert tables["rise_power"][0][0] == pytest.approx((60 - 0.2 - 14.4) * 1e-3, rel=1e-9)
    # fall: the supply does not charge the load, and the state after the edge leaks 100 nW
    assert tables["fall_power"][0][0] == pytest.approx((60 - 0.1) * 1e-3, rel=1e-9)
    assert charge == {"rise": pytest.approx(0.005), "fall": pytest.approx(0.005)}   # 6 fC over 1.2 V, in pF


def test_inverting_arc_puts_the_first_edge_in_the_fall_tables():
    corner = {"name": "typ", "process": "tt", "vdd": 1.2, "temp": 27}
    arc = [arc for arc in arcs.cell_arcs("amble_fa_1") if arc.name == "X_S_Y1_CI0"][0]
    assert arc.sense == "negative_unate"
    first = {"delay": 0.3, "slew": 0.1, "supply_charge": 0.0, "input_charge": 0.0, "output": "fall"}
    second = {"delay": 0.2, "slew": 0.2, "supply_charge": 0.0, "input_charge": 0.0, "output": "rise"}
    result = [{"window": 1e-9, "first": first, "second": second}]
    leakage = {tuple(sorted({"X": x, "Y": 1, "CI": 0}.items())): 0.0 for x in (0, 1)}
    tables, _ = core.tables(arc, corner, [result], leakage, [0.001])
    assert tables["cell_fall"] == [[0.3]] and tables["cell_rise"] == [[0.2]]
    assert tables["fall_transition"] == [[0.1]] and tables["rise_transition"] == [[0.2]]


# PIN CAPACITANCE
def test_capacitance_range_in_both_orders():
    forward = core.pin_capacitance({"rise": [0.002, 0.003], "fall": [0.004, 0.001]})
    backward = core.pin_capacitance({"rise": [0.003, 0.002], "fall": [0.001, 0.004]})
    assert forward == backward
    assert forward["rise_range"] == (0.002, 0.003) and forward["fall_range"] == (0.001, 0.004)
    assert forward["rise"] == pytest.approx(0.0025)


def test_capacitance_without_arcs_fails():
    with pytest.raises(ValueError, match="no fall capacitance"):
        core.pin_capacitance({"rise": [0.002], "fall": []})


def test_footprint_is_shared_by_the_drives():
    from amble_carry import catalogue
    assert liberty.footprint(catalogue.cell("amble_inxa2_1")) == liberty.footprint(catalogue.cell("amble_inxa2_2"))
    assert liberty.footprint(catalogue.cell("amble_fa_1")) != liberty.footprint(catalogue.cell("amble_inxa2_1"))


# ONE ENERGY AGAINST ITS DECK
def test_one_energy_entry_against_a_hand_calculation():
    """amble_fa_1 X rising into S with Y and CI low, at 18.6 ps and 1 fF, typical corner.

    The entry is worked out here from the run's own supply integral: charge times VDD, less the
    supply's share of the leakage of state X&!Y&!CI over the window of the largest load, less the 1 fF
    load's C V^2.
    """
    folder = os.path.join(ROOT, "build", "char", "typ_1p20V_27C", "amble_fa_1")
    run = os.path.join(folder, "X_S_Y0_CI0", "probe", "ngspice.out")
    library = os.path.join(ROOT, "build", "lib", "amble_carry_typ_1p20V_27C.lib")
    assert os.path.isfile(run) and os.path.isfile(library), "run make lib first"
    supply = spice.measures(open(run).read(), ["supply_first_0_0"], run)["supply_first_0_0"]
    text = open(library).read()
    cell = text[text.index("cell (amble_fa_1)"):]

    # the operating point's supply current of the state, which the Liberty's leakage holds with the inputs'
    from amble_carry import catalogue
    from amble_carry.stimulus import input_states
    states = input_states(catalogue.cell("amble_fa_1"))
    index = states.index({"X": 1, "Y": 0, "CI": 0})
    leakage_run = open(os.path.join(folder, "leakage", "ngspice.out")).read()
    current = -float(re.search(rf"^\s*i\(vdd{index}\)\s*=\s*(\S+)\s*$", leakage_run, re.M).group(1))
    whole = float(re.search(r'value : (\S+);\s*when : "X&!Y&!CI";', cell).group(1))    # pW
    assert 0 < current * 1.2 * 1e12 <= whole
    window = 0.0186e-9 / 0.6 + 0.8e-9 + 11e-9 * 0.3        # ramp, then the settling time of 300 fF
    energy = -supply * 1.2 - current * 1.2 * window - 1e-15 * 1.2 ** 2

    power = cell[cell.index("internal_power"):]
    block = re.search(r'related_pin : "X";\s*when : "!Y&!CI";\s*rise_power.*?\n      \}', power, re.S)
    tables = verilog.groups(block.group(0), "amble_fa_1 X to S power")
    rise = verilog.table_value(tables, "rise_power", (0, 0), "amble_fa_1")
    fall = verilog.table_value(tables, "fall_power", (0, 0), "amble_fa_1")
    # The entry depends on the layout: -1.06 fJ with the 22-site layout, where X's wiring coupled to S
    # and charged part of the 1 fF load, and +0.10 fJ with the 18-site layout.
    assert rise == pytest.approx(energy * 1e12, rel=1e-4)
    # a swapped edge would be caught: the other edge's entry is far from this one
    assert abs(fall - energy * 1e12) > 0.5 * abs(energy * 1e12)


# SETTLING BEHIND A STACK (tests/cases/extracted_stages.spice: Y from an inverter, Z from a NAND)
STAGES = os.path.join(os.path.dirname(__file__), "cases", "extracted_stages.spice")


def test_stage_depth_counts_the_series_devices():
    assert spice.stage_depth(STAGES, "Y") == 1
    assert spice.stage_depth(STAGES, "Z") == 2


def test_window_of_a_two_high_stage_settles_twice_as_long():
    ramp = spice.ramp_time(0.3294)
    single = spice.window(0.3294, [0.001, 0.3], "tt") - ramp
    assert single == pytest.approx(0.8e-9 + 11e-9 * 0.3)
    assert spice.window(0.3294, [0.001, 0.3], "tt", 2) - ramp == pytest.approx(2 * single)


def test_stage_depth_of_a_pin_without_a_path_fails():
    with pytest.raises(spice.SpiceError, match="no device path from A"):
        spice.stage_depth(STAGES, "A")


def test_stage_depth_of_a_netlist_without_transistors_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt empty A Y VDD VSS\nCw0 Y VSS 1e-16\n.ends\n")
    with pytest.raises(spice.SpiceError, match="no sg13 transistor"):
        spice.stage_depth(str(path), "Y")
