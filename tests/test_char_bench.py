import pytest

from amble_carry.characterise import bench

NAMES = bench.TABLES


def tables(delay=0.5, energy=0.01):
    """One-point tables: a delay and transition in ns, an energy in pJ."""
    values = {name: [[energy if name.endswith("power") else delay]] for name in NAMES}
    return values


def changed(name, value, base=None):
    result = base or tables()
    result = {key: [row[:] for row in rows] for key, rows in result.items()}
    result[name][0][0] = value
    return result


# COMPARISON LIMITS
def test_equal_tables_pass():
    assert bench.differences(tables(), tables()) == []


def test_just_past_one_percent_fails():
    # 500 ps: 1% is 5 ps, over the 1 ps limit
    assert [miss[0] for miss in bench.differences(tables(), changed("cell_rise", 0.50506))] == ["cell_rise"]
    assert bench.differences(tables(), changed("cell_rise", 0.50494)) == []


def test_just_past_one_picosecond_fails():
    # 50 ps: 1% is 0.5 ps, under the 1 ps limit
    base = tables(delay=0.05)
    assert [miss[0] for miss in bench.differences(base, changed("fall_transition", 0.05101, base))] == \
        ["fall_transition"]
    assert bench.differences(base, changed("fall_transition", 0.05099, base)) == []


def test_just_past_the_energy_limit_fails():
    base = tables(energy=-0.00107)
    assert [miss[0] for miss in bench.differences(base, changed("rise_power", -0.00118, base))] == ["rise_power"]
    assert bench.differences(base, changed("rise_power", -0.00098, base)) == []


def test_a_miss_is_seen_in_both_orders():
    low, high = tables(), changed("cell_fall", 0.52)
    assert len(bench.differences(low, high)) == 1
    assert len(bench.differences(high, low)) == 1


def test_missing_table_fails():
    broken = tables()
    del broken["fall_power"]
    with pytest.raises(ValueError, match="fall_power is missing"):
        bench.differences(tables(), broken)


def test_tables_of_different_shapes_fail():
    broken = changed("cell_rise", 0.5)
    broken["cell_rise"] = [[0.5, 0.6]]
    with pytest.raises(ValueError, match="different shapes"):
        bench.differences(tables(), broken)


def test_unknown_table_has_no_limit():
    with pytest.raises(ValueError, match="no comparison limit"):
        bench.table_kind("rise_constraint")


# LARGEST GAP
def test_largest_gap_in_both_orders():
    small, large = changed("cell_rise", 0.503), changed("cell_rise", 0.51)
    both = changed("rise_power", 0.0102, changed("cell_rise", 0.503))
    assert bench.largest_gap(tables(), large, ["cell_rise"])[0] == pytest.approx(0.02)
    assert bench.largest_gap(small, tables(), ["cell_rise"])[1] == pytest.approx(0.003)
    # the energy gap of 2% is larger than the delay gap of 0.6%, whichever table comes first
    assert bench.largest_gap(tables(), both, ["cell_rise", "rise_power"])[2] == "rise_power"
    assert bench.largest_gap(tables(), both, ["rise_power", "cell_rise"])[2] == "rise_power"


def test_largest_gap_of_no_point_fails():
    with pytest.raises(ValueError, match="no table point"):
        bench.largest_gap({"cell_rise": [[]]}, {"cell_rise": [[]]}, ["cell_rise"])


# SETTLING AFTER THE WINDOW
def settled_point(window, first, second):
    return {"window": window, "first": {"supply_charge": first}, "second": {"supply_charge": second}}


def test_settling_takes_off_the_leakage_of_the_longer_window():
    arc = bench.find_arc("amble_inxa2_1", "X_S_Y0_CI0")
    corner = {"vdd": 1.2}
    leakage = {tuple(sorted(state.items())): 1e5 for state in
               [{"X": x, "Y": 0, "CI": 0} for x in (0, 1)]}
    # 1 fC more over 9 ns more, against 100 nW of leakage: 1.2 fJ less 0.9 fJ
    rows = bench.settling(arc, corner, leakage, [0.001], [settled_point(1e-9, 10e-15, 20e-15)],
                          [settled_point(10e-9, 11e-15, 20e-15)])
    assert rows[0]["first"] == pytest.approx(0.3e-3)
    assert rows[0]["second"] == pytest.approx(-0.9e-3)


def test_settling_of_a_window_that_is_not_longer_fails():
    arc = bench.find_arc("amble_inxa2_1", "X_S_Y0_CI0")
    leakage = {tuple(sorted(state.items())): 100.0 for state in [{"X": x, "Y": 0, "CI": 0} for x in (0, 1)]}
    with pytest.raises(ValueError, match="not longer"):
        bench.settling(arc, {"vdd": 1.2}, leakage, [0.001], [settled_point(1e-9, 0, 0)], [settled_point(1e-9, 0, 0)])


# THE FIXED ARCS
def test_benchmark_arcs_exist_at_every_corner():
    assert sorted(process for process, _, _ in bench.ARCS) == ["ff", "ss", "tt"]
    for _, cell, name in bench.ARCS:
        assert bench.find_arc(cell, name).name == name


def test_unknown_arc_fails():
    with pytest.raises(ValueError, match="has no arc"):
        bench.find_arc("amble_fa_1", "X_S_Y2_CI0")


def test_ratio_of_a_zero_count_fails():
    totals = {"shared": {"work": 10}, "steered": {"work": 0}}
    with pytest.raises(ValueError, match="counts 0"):
        bench.ratio_line("work", totals, "work")


def test_slow_arc_is_the_full_adders_slowest():
    """By the last point (slowest ramp, largest load) of the committed slow Liberty."""
    import os
    from amble_carry import verilog
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    path = os.path.join(root, "views", "lib", "amble_carry_slow_1p08V_125C.lib")
    library = verilog.groups(open(path).read(), path)[0]
    cell = [group for group in library[3] if group[0] == "cell" and group[1] == "amble_fa_1"][0]
    delays = []
    for pin in (group for group in cell[3] if group[0] == "pin"):
        for timing in (group for group in pin[3] if group[0] == "timing"):
            when = verilog.attribute(timing[2], "when")
            if not when:
                continue
            for name in ("cell_rise", "cell_fall"):
                table = [group for group in timing[3] if group[0] == name][0]
                last = float(table[2].replace("\\", "").split('"')[-2].split(",")[-1])
                delays.append((last, verilog.attribute(timing[2], "related_pin"), pin[1], when))
    slowest = max(delays)
    arc = bench.find_arc("amble_fa_1", [name for process, _, name in bench.ARCS if process == "ss"][0])
    assert (slowest[1], slowest[2], slowest[3]) == (arc.related, arc.pin, arc.when)


# LARGEST GAP
def test_largest_gap_in_either_position():
    base = {"cell_rise": [[0.5, 0.5]], "cell_fall": [[0.5, 0.5]]}
    first = {"cell_rise": [[0.51, 0.5]], "cell_fall": [[0.5, 0.52]]}
    second = {"cell_rise": [[0.52, 0.5]], "cell_fall": [[0.5, 0.51]]}
    assert bench.largest_gap(base, first, ("cell_rise", "cell_fall"))[2] == "cell_fall"
    assert bench.largest_gap(base, second, ("cell_rise", "cell_fall"))[2] == "cell_rise"
    assert bench.largest_gap(base, second, ("cell_rise", "cell_fall"))[0] == pytest.approx(0.04)


def test_largest_gap_of_nothing_fails():
    with pytest.raises(ValueError, match="no table point"):
        bench.largest_gap({"cell_rise": []}, {"cell_rise": []}, ("cell_rise",))


# THE WRITTEN TABLE AGAINST EVERY STATE
def timing(value):
    return {name: [[value, 0.5], [0.5, 0.5]] for name in bench.TIMING}


def test_kept_gap_in_either_direction():
    assert bench.kept_gap(timing(0.49), timing(0.5))[0] == pytest.approx(0.02)
    assert bench.kept_gap(timing(0.51), timing(0.5))[0] == pytest.approx(0.02)
    assert bench.kept_gap(timing(0.5), timing(0.5))[0] == 0


def test_kept_gap_just_past_the_bar():
    assert bench.kept_gap(timing(0.4899), timing(0.5))[0] > bench.KEPT_GAP
    assert bench.kept_gap(timing(0.4901), timing(0.5))[0] < bench.KEPT_GAP


def test_kept_gap_names_the_largest_in_either_order():
    low = timing(0.5)
    low["cell_fall"][1][1] = 0.45
    found = bench.kept_gap(low, timing(0.5))
    assert found[1:] == ("cell_fall", 1, 1) and found[0] == pytest.approx(0.1)
    low["rise_transition"][0][1] = 0.4
    assert bench.kept_gap(low, timing(0.5))[1:] == ("rise_transition", 0, 1)


def test_kept_gap_of_no_point_fails():
    with pytest.raises(ValueError, match="no table point"):
        bench.kept_gap({name: [] for name in bench.TIMING}, {name: [] for name in bench.TIMING})
