import json
import os

import pytest

from amble_carry import carry_path

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIXTURES = os.path.join(ROOT, "tests", "fixtures")
LAUNCH = "a_q[0]$_DFF_P_"
SINK = "adders[2].built.u_rca8.bit0_approximate.u_cell.genblk1.genblk1.inxa2_1.u_cell"
NET = "adders[0].built.u_rca8.bit0_exact.u_cell.X"


# LIMITS: a stage just past 15% fails and one just inside passes, with OpenSTA above and below
def stage(sta, ngspice):
    return {"from": "u1/A", "to": "u2/A", "sta_ps": sta, "ngspice_ps": ngspice}


@pytest.mark.parametrize("sta, passes", [(114.9, True), (115.1, False), (85.1, True), (84.9, False)])
def test_stage_limit(sta, passes):
    found = carry_path.misses({"sta_ps": 1000.0, "ngspice_ps": 1000.0}, [stage(100.0, 100.0), stage(sta, 100.0)])
    assert (found == []) is passes
    if not passes:
        assert found[0].startswith("stage u1/A to u2/A: OpenSTA")


@pytest.mark.parametrize("sta, passes", [(1099.0, True), (1101.0, False), (901.0, True), (899.0, False)])
def test_path_limit(sta, passes):
    found = carry_path.misses({"sta_ps": sta, "ngspice_ps": 1000.0}, [stage(100.0, 100.0)])
    assert (found == []) is passes


def test_every_stage_past_the_limit_is_named_in_either_order():
    for order in ([stage(120.0, 100.0), stage(130.0, 100.0)], [stage(130.0, 100.0), stage(120.0, 100.0)]):
        found = carry_path.misses({"sta_ps": 250.0, "ngspice_ps": 200.0}, order)
        assert len(found) == 3 and found[0].startswith("path:")


def test_ngspice_delay_that_is_not_positive_fails():
    with pytest.raises(carry_path.PathError, match="ngspice gives a delay of 0"):
        carry_path.misses({"sta_ps": 100.0, "ngspice_ps": 0.0}, [])


# THE PATH
POINTS = [(f"{LAUNCH}/CLK", "rise", 45e-12, 0.19e-9, "sg13g2_dfrbpq_1"),
          (f"{LAUNCH}/Q", "rise", 288e-12, 0.55e-9, "sg13g2_dfrbpq_1"),
          (f"{SINK}/X", "rise", 288e-12, 0.555e-9, "amble_inxa2_1"),
          (f"{SINK}/CO", "rise", 52e-12, 0.77e-9, "amble_inxa2_1"),
          ("result[7]$_DFF_P_/D", "rise", 52e-12, 0.78e-9, "sg13g2_dfrbpq_1")]


def test_stages_run_from_input_to_input():
    total, found = carry_path.compare(POINTS, [0.2e-9, 0.6e-9, 0.61e-9, 0.8e-9, 0.82e-9])
    assert [(entry["from"], entry["to"]) for entry in found] == [
        (f"{LAUNCH}/CLK", f"{SINK}/X"), (f"{SINK}/X", "result[7]$_DFF_P_/D")]
    assert found[0]["sta_ps"] == pytest.approx(365.0) and found[0]["ngspice_ps"] == pytest.approx(410.0)
    assert total["sta_ps"] == pytest.approx(590.0) and total["ngspice_ps"] == pytest.approx(620.0)


def test_path_with_no_cells_fails():
    with pytest.raises(carry_path.PathError, match="the path has no cell"):
        carry_path.stages([(f"{LAUNCH}/Q", "rise", 0, 0, "x"), (f"{SINK}/X", "rise", 0, 0, "y")])


def test_spef_without_a_net_of_the_path_fails():
    spef = carry_path.read_spef(os.path.join(FIXTURES, "carry_net.spef"))
    instances = {LAUNCH: ("sg13g2_dfrbpq_1", {"CLK": "clk", "Q": NET}),
                 SINK: ("amble_inxa2_1", {"X": NET, "CO": "carry1"})}
    cells = carry_path.stages(POINTS[:4])
    with pytest.raises(carry_path.PathError, match="the SPEF has no net carry1 of the path"):
        carry_path.path_nets(cells, instances, spef)


def test_report_without_a_data_path_fails():
    with pytest.raises(carry_path.PathError, match="no data path"):
        carry_path.read_sta("Startpoint: a\nNo paths found.\n")


def test_report_lines_are_read():
    text = """
                     0.04570    0.00080    0.19247 ^ a_q[0]$_DFF_P_/CLK (sg13g2_dfrbpq_1)
    0.07055    0.28794    0.36227    0.55474 ^ a_q[0]$_DFF_P_/Q (sg13g2_dfrbpq_1)
                     0.28814    0.00461    0.55935 ^ u1/X (amble_inxa2_1)
    0.00679    0.05173    0.21804    0.77739 v u1/CO (amble_inxa2_1)
                                           0.77739   data arrival time
"""
    points = carry_path.read_sta(text)
    assert [(pin, edge) for pin, edge, *_ in points] == [
        ("a_q[0]$_DFF_P_/CLK", "rise"), ("a_q[0]$_DFF_P_/Q", "rise"), ("u1/X", "rise"), ("u1/CO", "fall")]
    assert points[1][2] == pytest.approx(287.94e-12) and points[3][3] == pytest.approx(777.39e-12)


# ELMORE: the fixture's net from Q of a_q[0] to X of adder 2's bit 0, its sum written out term by term
def test_elmore_against_a_hand_calculation():
    spef = carry_path.read_spef(os.path.join(FIXTURES, "carry_net.spef"))
    # Capacitance at or beyond each node (fF): grounded plus coupling capacitors at this net's end.
    # 90:60: 0.715132 + 0.400572, with 454:X 0.173488 and 419:X 0.184486 + 0.0477425 + 0.561686
    beyond_60 = 0.715132 + 0.400572 + 0.173488 + (0.184486 + 0.0477425 + 0.561686)
    beyond_54 = 0.598315 + 0.112826 + 0.0 + beyond_60               # 411:X holds nothing
    beyond_50 = 0.457159 + 0.0597055 + 0.00651763 + beyond_54       # with 446:X
    beyond_46 = 0.417744 + 0.0289946 + beyond_50                    # with 472:X
    beyond_35 = 0.687739 + 0.188604 + 0.188447 + 0.0622859 + beyond_46   # with 463:X
    beyond_29 = 0.747984 + 0.0 + beyond_35                          # with 428:X, the sink
    beyond_10 = 1.13419 + (0.419637 + 0.0792265) + beyond_29        # with 437:X
    # resistors on the way: Q to 90:10 (43.5288), 90:10 to 90:29 (22.398), 90:29 to 428:X (20)
    written_out = (43.5288 * beyond_10 + 22.398 * beyond_29 + 20 * 0.0) * 1e-15
    assert written_out * 1e12 == pytest.approx(0.4429, abs=1e-4)
    driver, sink = f"{LAUNCH}:Q", f"{SINK}:X"
    assert carry_path.elmore(spef, NET, driver, sink, {}) == pytest.approx(written_out, rel=1e-6)
    # a 2 fF pin at the sink adds the three resistors times 2 fF
    with_pin = carry_path.elmore(spef, NET, driver, sink, {sink: 2e-15})
    assert with_pin - written_out == pytest.approx((43.5288 + 22.398 + 20) * 2e-15, rel=1e-6)


def test_net_total_is_the_sum_of_its_node_caps():
    spef = carry_path.read_spef(os.path.join(FIXTURES, "carry_net.spef"))
    assert sum(carry_path.node_caps(spef, NET).values()) == pytest.approx(spef[NET]["total"], rel=1e-5)


def test_garbled_spef_fails(tmp_path):
    text = open(os.path.join(FIXTURES, "carry_net.spef")).read().replace("1 *403:Q *90:10 43.5288", "1 *403:Q 43.5288")
    (tmp_path / "bad.spef").write_text(text)
    with pytest.raises(carry_path.PathError, match="cannot read"):
        carry_path.read_spef(str(tmp_path / "bad.spef"))


def test_missing_spef_and_netlist_fail(tmp_path):
    with pytest.raises(carry_path.PathError, match="missing.spef"):
        carry_path.read_spef(str(tmp_path / "missing.spef"))
    with pytest.raises(carry_path.PathError, match="missing.v"):
        carry_path.read_netlist(str(tmp_path / "missing.v"))


# LOGIC
@pytest.mark.parametrize("function, values, result", [
    ("!(A&B)", {"A": 1, "B": 1}, 0),
    ("(A1&A2)|B1", {"A1": 1, "A2": 0, "B1": 0}, 0),
    ("(A1 A2)+B1'", {"A1": 1, "A2": 1, "B1": 1}, 1),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("(!S&A0)|(S&A1)", {"S": 1, "A0": 0, "A1": 1}, 1),
    ("0", {}, 0),
])
def test_functions(function, values, result):
    assert carry_path.evaluate_function(function, values) == result


# a side input that changes with A is allowed only where the path cell's function masks it
@pytest.mark.parametrize("function, path, side, given, masked", [
    ("(!S&A0)|(S&A1)", "A1", "A0", {"S": 1}, True),           # the mux selects the path
    ("(!S&A0)|(S&A1)", "A1", "A0", {"S": 0}, False),          # the mux selects the side input
    ("!((A1|A2)&B1)", "A1", "A2", {"B1": 1}, False),          # an o21ai's other OR input
    ("!((A1|A2)&B1)", "A1", "A2", {"B1": 0}, True),           # held off by B1
    (None, "A", "B", {}, False),
])
def test_side_input_masking(function, path, side, given, masked):
    assert carry_path.side_masked(function, path, side, given) is masked


def test_short_names():
    assert carry_path.short("adders[2].built.u_rca8.bits[5].exact.u_cell.fa_1.u_cell/CI") == "sel 2 bit 5 CI"
    assert carry_path.short("adders[6].built.u_rca8.bit0_approximate.u_cell.genblk1.inxa2_2.u_cell/X") == "sel 6 bit 0 X"
    assert carry_path.short("_134_/A1") == "_134_/A1"


@pytest.mark.parametrize("function", ["(A&B", "A&&B", "A&C"])
def test_garbled_or_unknown_function_fails(function):
    with pytest.raises(carry_path.PathError):
        carry_path.evaluate_function(function, {"A": 1, "B": 0})


# THE ROUTED BLOCK (python -m amble_carry.carry_path run, which make runs before the tests)
def test_block_path_agrees_or_its_miss_is_listed():
    path = os.path.join(ROOT, carry_path.REPORT)
    assert os.path.isfile(path), "run make carry-path first"
    with open(path) as handle:
        report = json.load(handle)
    assert [entry["corner"] for entry in report["corners"]] == ["typ_1p20V_27C", "slow_1p08V_125C"]
    pending = open(os.path.join(ROOT, "signoff", "pending")).read()
    for entry in report["corners"]:
        assert len(entry["stages"]) >= 9      # the flip-flop, eight adder cells and the result logic
        assert all(stage["ngspice_ps"] > 0 and stage["sta_ps"] > 0 for stage in entry["stages"])
        for miss in entry["misses"]:
            assert "release:test:carry_path" in pending and entry["corner"] in pending, miss


# LIBERTY
def test_liberty_pins_are_read_past_nested_groups():
    library = carry_path.read_liberty(os.path.join(ROOT, "tests", "cases", "carry_liberty.lib"))
    assert library["case_aoi"]["A"] == {"direction": "input", "capacitance": 0.0021}
    assert library["case_aoi"]["Y"] == {"direction": "output", "function": "!(A&B)"}
    assert carry_path.outputs_of(library) == {"case_aoi": ["Y"], "case_dff": ["Q"]}


def test_a_state_output_is_not_evaluated():
    library = carry_path.read_liberty(os.path.join(ROOT, "tests", "cases", "carry_liberty.lib"))
    instances = {"u1": ("case_aoi", {"A": "a", "B": "b", "Y": "y"}),
                 "u2": ("case_dff", {"D": "y", "CLK": "clk", "Q": "q"}),
                 "a_q[0]$_DFF_P_": ("case_dff", {"D": "d", "CLK": "clk", "Q": "a"}),
                 "b_q[0]$_DFF_P_": ("case_dff", {"D": "d", "CLK": "clk", "Q": "b"})}
    values = carry_path.evaluate(instances, library, 1, 1, 0)
    assert values == {"a": 1, "b": 1, "y": 0}


def test_missing_or_empty_liberty_fails(tmp_path):
    with pytest.raises(carry_path.PathError, match="missing.lib"):
        carry_path.read_liberty(str(tmp_path / "missing.lib"))
    (tmp_path / "empty.lib").write_text("library (x) { }\n")
    with pytest.raises(carry_path.PathError, match="no cell"):
        carry_path.read_liberty(str(tmp_path / "empty.lib"))


def test_pin_without_capacitance_fails():
    library = carry_path.read_liberty(os.path.join(ROOT, "tests", "cases", "carry_liberty.lib"))
    assert carry_path.pin_cap(library, "case_aoi", "B") == pytest.approx(1.7e-15)
    with pytest.raises(carry_path.PathError, match="no capacitance of case_aoi pin Y"):
        carry_path.pin_cap(library, "case_aoi", "Y")
