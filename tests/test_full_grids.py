import math
import os
import re

import pytest

from amble_carry.characterise import __main__ as characterise
from amble_carry.characterise import arcs, core, liberty, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def flat(value, rows=3, columns=3):
    return [[value] * columns for _ in range(rows)]


# PICK OF THE FULL GRIDS
def test_the_slower_of_two_states_is_kept_in_either_order():
    slow, fast = flat(2.0), flat(1.0)
    assert arcs.kept_states({"a": slow, "b": fast}) == ["a"]
    assert arcs.kept_states({"b": fast, "a": slow}) == ["a"]


def test_a_state_slowest_at_one_point_only_is_kept():
    one = flat(1.0)
    other = flat(2.0)
    one[2][0] = 3.0
    assert arcs.kept_states({"one": one, "other": other}) == ["one", "other"]


def test_a_state_just_inside_the_margin_is_kept_and_one_just_outside_is_not():
    slowest = flat(1.0)
    inside = flat(0.8)
    inside[1][1] = 0.951
    outside = flat(0.949)
    assert arcs.kept_states({"slowest": slowest, "inside": inside, "outside": outside}) == ["slowest", "inside"]


def test_a_state_with_the_slowest_slew_at_one_point_is_kept():
    slow, fast = flat(2.0), flat(1.0)
    # the faster state's output follows a slow input ramp at one point
    slew_of_slow, slew_of_fast = flat(0.5), flat(0.4)
    slew_of_fast[2][0] = 0.6
    for order in ((("a", slow, slew_of_slow), ("b", fast, slew_of_fast)),
                  (("b", fast, slew_of_fast), ("a", slow, slew_of_slow))):
        delays = {state: delay for state, delay, _ in order}
        slews = {state: slew for state, _, slew in order}
        assert sorted(arcs.kept_states(delays, slews)) == ["a", "b"]
        # a slew just below the slowest keeps nothing more
        slew_of_fast[2][0] = 0.4999
        assert arcs.kept_states(delays, slews) == ["a"]
        slew_of_fast[2][0] = 0.6


def test_slew_tables_of_other_states_or_shapes_fail():
    with pytest.raises(ValueError, match="different states"):
        arcs.kept_states({"a": flat(1.0)}, {"b": flat(1.0)})
    with pytest.raises(ValueError, match="different shapes"):
        arcs.kept_states({"a": flat(1.0)}, {"a": flat(1.0, 2, 3)})
    with pytest.raises(ValueError, match="not a positive number"):
        arcs.kept_states({"a": flat(1.0)}, {"a": flat(0.0)})


def test_a_missing_probe_figure_fails():
    short = flat(1.0)
    short[1] = short[1][:2]
    with pytest.raises(ValueError, match="different shapes"):
        arcs.kept_states({"a": flat(1.0), "b": short})
    gap = flat(1.0)
    gap[0][0] = None
    with pytest.raises(ValueError, match="not a positive number"):
        arcs.kept_states({"a": flat(1.0), "b": gap})
    with pytest.raises(ValueError, match="not a positive number"):
        arcs.kept_states({"a": flat(1.0), "b": flat(math.nan)})
    with pytest.raises(ValueError, match="no state"):
        arcs.kept_states({})


# THE WRITTEN TABLE
def test_written_table_is_the_pointwise_slowest_of_the_kept_grids():
    corner_one = [[3.0, 1.0], [1.0, 1.0]]
    corner_two = [[1.0, 1.0], [1.0, 4.0]]
    tables = [{"cell_rise": grid, "rise_transition": grid, "rise_power": grid} for grid in (corner_one, corner_two)]
    fall = [{"cell_fall": flat(1.0, 2, 2), "fall_transition": flat(1.0, 2, 2), "fall_power": flat(1.0, 2, 2)}]
    for order in (tables, tables[::-1]):
        combined = core.combine({"rise": order, "fall": fall})
        assert combined["cell_rise"] == [[3.0, 1.0], [1.0, 4.0]]
        assert combined["rise_transition"] == [[3.0, 1.0], [1.0, 4.0]]
        assert combined["rise_power"] == [[2.0, 1.0], [1.0, 2.5]]


def test_an_edge_without_a_kept_state_fails():
    with pytest.raises(ValueError, match="fall"):
        core.combine({"rise": [{"cell_rise": [[1.0]], "rise_transition": [[1.0]], "rise_power": [[1.0]]}]})


# ARCS FROM RAW POINTS
SLEWS, LOADS = [0.01 * (index + 1) for index in range(7)], [0.001 * (index + 1) for index in range(7)]
CORNER = {"name": "typ_1p20V_27C", "process": "tt", "vdd": 1.2, "temp": 27}


def fake_point(arc, slew_index, load_index, labels):
    """A raw point whose figures name the state, the edge and the grid point."""
    weight = sum(value << index for index, (_, value) in enumerate(arc.side)) + 1
    point = {"window": 1e-9}
    for label in labels:
        rising = (label == "first") == (arc.sense == "positive_unate")
        # each state is slowest somewhere: the weight counts up the slews and down the loads
        delay = 0.1 + 0.01 * (weight * slew_index + (5 - weight) * load_index)
        point[label] = {"output": "rise" if rising else "fall", "delay": delay, "slew": delay / 2,
                        "supply_charge": 1e-15 * weight, "input_charge": 1e-15}
    return point


def fake_runs(cell_name):
    probes, rests, kept = {}, {}, {}
    for pair, group in arcs.groups(arcs.cell_arcs(cell_name)).items():
        for arc in group:
            probes[arc] = {(i, j): fake_point(arc, i, j, labels) for i, j, labels in core.probe_points()}
        kept[pair] = core.pick(group, probes)
        for arc, labels in core.full_labels(kept[pair]).items():
            rests[arc] = {(i, j): fake_point(arc, i, j, found) for i, j, found in core.rest_points(SLEWS, LOADS, labels)}
    return probes, rests, kept


def test_arcs_of_the_full_adder_from_raw_points():
    from amble_carry import catalogue
    import itertools
    cell = catalogue.cell("amble_fa_1")
    leakage = [(dict(zip(cell.inputs, values)), 150.0, 100.0) for values in itertools.product((0, 1), repeat=3)]
    probes, rests, kept = fake_runs("amble_fa_1")
    lef = os.path.join(ROOT, "build", "lef")
    assert os.path.isfile(os.path.join(lef, "amble_fa_1.lef")), "run make lef first"
    data = characterise.cell_data("amble_fa_1", CORNER, leakage, probes, rests, kept, SLEWS, LOADS, lef)
    entries = {(entry["related"], entry["pin"], entry["when"]): entry for entry in data["arcs"]}

    # the arc without when is the pointwise slowest of every state's full run, and its sense follows the function
    assert entries[("X", "S", "")]["sense"] == "non_unate"
    assert entries[("X", "CO", "")]["sense"] == "positive_unate"
    group = [arc for arc in arcs.cell_arcs("amble_fa_1") if (arc.related, arc.pin) == ("X", "S")]
    for direction in ("rise", "fall"):
        every = []
        for arc in group:
            label = core.input_edge(arc, direction)
            every.append([[fake_point(arc, i, j, (label,))[label]["delay"] for j in range(7)] for i in range(7)])
        assert entries[("X", "S", "")]["tables"][f"cell_{direction}"] == arcs.slowest(every)

    # each when arc holds its own state's probe at the sub-grid points
    for arc in group:
        tables = entries[("X", "S", arc.when)]["tables"]
        assert entries[("X", "S", arc.when)]["grid"] == core.sub_grid(SLEWS, LOADS)
        for row, i in enumerate(arcs.SUBGRID):
            for column, j in enumerate(arcs.SUBGRID):
                for label in spice.EDGES:
                    edge = probes[arc][(i, j)][label]
                    assert tables[f"cell_{edge['output']}"][row][column] == edge["delay"]
                    assert tables[f"{edge['output']}_transition"][row][column] == edge["slew"]


def test_a_kept_state_without_its_full_grid_fails():
    from amble_carry import catalogue
    import itertools
    cell = catalogue.cell("amble_ha_1")
    leakage = [(dict(zip(cell.inputs, values)), 150.0, 100.0) for values in itertools.product((0, 1), repeat=2)]
    probes, rests, kept = fake_runs("amble_ha_1")
    rests.pop(next(iter(rests)))
    with pytest.raises(ValueError, match="no full grid"):
        characterise.cell_data("amble_ha_1", CORNER, leakage, probes, rests, kept, SLEWS, LOADS,
                               os.path.join(ROOT, "build", "lef"))


def test_rest_of_the_grid_leaves_out_the_probe():
    rest = core.rest_points(SLEWS, LOADS, ("second",))
    assert len(rest) == 40 and all(labels == ("second",) for _, _, labels in rest)
    assert not {(i, j) for i, j, _ in rest} & {(i, j) for i, j, _ in core.probe_points()}


def test_input_edge_follows_the_sense():
    fa = {arc.name: arc for arc in arcs.cell_arcs("amble_fa_1")}
    assert core.input_edge(fa["X_S_Y0_CI0"], "rise") == "first"
    assert core.input_edge(fa["X_S_Y1_CI0"], "rise") == "second"
    assert core.input_edge(fa["X_S_Y1_CI0"], "fall") == "first"


# LIBERTY
def test_when_arcs_take_the_sub_grid_template():
    entry = {"related": "X", "pin": "S", "when": "Y", "sdf": "Y == 1'b1", "sense": "negative_unate",
             "grid": core.sub_grid(SLEWS, LOADS),
             "tables": {name: flat(0.5) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}}
    text = "\n".join(liberty.timing_lines(entry, SLEWS, LOADS))
    assert "cell_rise (TIMING_DELAY_3x3)" in text
    assert re.search(r'index_1 \("0.01, 0.04, 0.07"\)', text)
    entry["grid"] = (SLEWS[:2], LOADS[:2])
    with pytest.raises(ValueError, match="neither template"):
        liberty.timing_lines(entry, SLEWS, LOADS)


def test_committed_liberty_has_when_arcs_on_the_sub_grid_only():
    text = open(os.path.join(ROOT, "views", "lib", "amble_carry_typ_1p20V_27C.lib")).read()
    for block in re.findall(r"timing \(\) \{.*?\n      \}", text, re.S):
        template = re.search(r"cell_rise \((\w+)\)", block).group(1)
        assert template == (liberty.SUB_DELAY_TEMPLATE if "when :" in block else liberty.DELAY_TEMPLATE)


# STUDY OF EVERY STATE
def test_written_tables_take_the_arcs_without_when(tmp_path):
    from amble_carry.characterise import study
    path = tmp_path / "tables.json"
    path.write_text('{"amble_ha_1": [{"related": "X", "pin": "S", "when": "Y", "tables": {"cell_rise": [[2.0]]}}, '
                    '{"related": "X", "pin": "S", "when": "", "tables": {"cell_rise": [[1.0]]}}]}')
    assert study.written_tables(str(path)) == {("amble_ha_1", "X", "S"): {"cell_rise": [[1.0]]}}


def test_a_missing_or_garbled_run_of_the_study_fails(tmp_path):
    from amble_carry.characterise import study
    (tmp_path / "tables.json").write_text('{"amble_ha_1": [')
    with pytest.raises(ValueError, match="tables.json"):
        study.written_tables(str(tmp_path / "tables.json"))
    with pytest.raises(ValueError, match="kept.json"):
        study.kept_states(str(tmp_path / "kept.json"))


def test_the_page_names_each_corners_largest_gap(tmp_path):
    from amble_carry.characterise import study
    corner = {"name": "typ_1p20V_27C"}
    (tmp_path / "typ_1p20V_27C").mkdir()
    (tmp_path / "typ_1p20V_27C" / "kept.json").write_text('{"amble_ha_1": {"X to S, rise": ["!Y", "Y"]}}')
    text = study.page(str(tmp_path), [corner], {"typ_1p20V_27C": (0.0123, "amble_ha_1", "X to S", "cell_rise", 6, 0)},
                      "a test run")
    assert "1.23%" in text and "amble_ha_1 X to S, cell_rise[6][0]" in text
    assert "typ_1p20V_27C (2 single-edge full grids for 1 pin pair edges)" in text
