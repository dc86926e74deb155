import json
import os

import pytest

from amble_carry import bench_step, catalogue, compare, layout, stimulus

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# KIT EQUIVALENTS
def test_functions_become_verilog():
    assert compare.verilog_expression("!((X&Y) | (X&CI))") == "~((X&Y) | (X&CI))"
    text = compare.module_text(catalogue.cell("amble_inxa1_1"))
    assert "assign CO = CI;" in text and "module kit_amble_inxa1_1 (input X, input Y, input CI, output S, output CO);" in text


def test_an_output_on_a_wire_gets_a_buffer(tmp_path):
    instances = compare.map_cell("amble_inxa1_1", str(tmp_path))
    assert ("sg13g2_buf_1", {"A": "CI", "X": "CO"}) in instances


# DRIVE 2 (review finding R5): output-driving kit cells at _2, or through sg13g2_buf_2
OUTPUTS = {"sg13g2_nor2_1": ["Y"], "sg13g2_nor2_2": ["Y"], "sg13g2_xor2_1": ["X"], "sg13g2_inv_1": ["Y"],
           "sg13g2_buf_1": ["X"], "sg13g2_buf_2": ["X"]}


def test_drive_1_mapping_stands():
    instances = [("sg13g2_xor2_1", {"A": "X", "B": "Y", "X": "S"})]
    assert compare.at_drive(instances, catalogue.cell("amble_ha_1"), OUTPUTS) == instances


def test_drive_2_takes_the_kits_2_or_a_buf_2():
    instances = [("sg13g2_inv_1", {"A": "CI", "Y": "n7"}),            # inner: stands
                 ("sg13g2_nor2_1", {"A": "n7", "B": "X", "Y": "CO"}),  # has a _2
                 ("sg13g2_xor2_1", {"A": "X", "B": "Y", "X": "S"})]    # has none
    assert compare.at_drive(instances, catalogue.cell("amble_fa_2"), OUTPUTS) == [
        ("sg13g2_inv_1", {"A": "CI", "Y": "n7"}),
        ("sg13g2_nor2_2", {"A": "n7", "B": "X", "Y": "CO"}),
        ("sg13g2_xor2_1", {"A": "X", "B": "Y", "X": "S_pre"}),
        ("sg13g2_buf_2", {"A": "S_pre", "X": "S"})]


def test_drive_2_of_a_cell_without_output_ports_fails():
    with pytest.raises(compare.CompareError, match="no output ports for sg13g2_made_up"):
        compare.at_drive([("sg13g2_made_up", {"A": "X", "Y": "S"})], catalogue.cell("amble_ha_2"), OUTPUTS)


def test_kit_outputs_from_the_cdl(tmp_path):
    assert compare.kit_outputs()["sg13g2_a22oi_1"] == ["Y"]
    garbled = tmp_path / "kit.cdl"
    garbled.write_text(".SUBCKT sg13g2_inv_1 Y A VDD VSS\n*.PININFO A:I Y:Q VDD:B VSS:B\n.ENDS\n")
    with pytest.raises(compare.CompareError, match="cannot read"):
        compare.kit_outputs(str(garbled))
    empty = tmp_path / "empty.cdl"
    empty.write_text(".SUBCKT sg13g2_inv_1 Y A VDD VSS\n.ENDS\n")
    with pytest.raises(compare.CompareError, match="no \\*.PININFO"):
        compare.kit_outputs(str(empty))


def test_missing_mapping_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="no mapped module kit_amble_fa_1"):
        compare.read_mapping(str(tmp_path / "kit_amble_fa_1.json"), "amble_fa_1")


# THE DECKS (one a family)
@pytest.mark.parametrize("family", list(layout.drawn_families()))
def test_each_familys_deck_is_generated_and_holds_only_its_cells(tmp_path, family):
    names = layout.drawn_families()[family]
    with open(os.path.join(ROOT, compare.BENCHES.format(family=family))) as handle:
        text = handle.read()
    assert text == compare.family_deck(family, str(tmp_path))
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert sorted(words[0] for words in instances if words[0].startswith("xdut_")) == sorted(
        f"xdut_{name}_ours" for name in names)
    kinds = {"sg13g2_buf_1", "sg13g2_inv_1"}
    for name in names:
        mapped = compare.map_cell(name, str(tmp_path))
        kinds |= {kind for kind, _ in mapped}
        kit = [words for words in instances if words[0].startswith(f"xkit_{name}_kit_")]
        assert [words[-1] for words in kit] == [kind for kind, _ in mapped]
        assert all(net == "vss" or net.startswith(f"{name}_kit_") for words in kit for net in words[1:-1])
        dut, = [words for words in instances if words[0] == f"xdut_{name}_ours"]
        assert dut[-1] == name and all(net == "vss" or net.startswith(f"{name}_ours_") for net in dut[1:-1])
    assert {words[-1] for words in instances} == set(names) | kinds
    others = [name for name in layout.drawn_cells() if name not in names]
    assert others and not [name for name in others if name in text]


def test_deck_of_two_families_fails():
    instances = [("sg13g2_inv_1", {"A": "X", "Y": "S"})]
    with pytest.raises(compare.CompareError, match="one family, not fa, ha"):
        compare.deck({"amble_fa_1": instances, "amble_ha_1": instances}, {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]})


def test_the_benches_are_those_of_the_families():
    import tomllib
    with open(os.path.join(ROOT, "signoff", "amble.toml"), "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    wanted = []
    for kind in ("compare", "swing"):
        wanted += [{"name": f"{kind}_{family}", "deck": f"benches/{kind}_{family}.sp",
                    "post": f"build/venv/bin/python -m amble_carry.{kind} post --family {family}"}
                   for family in layout.drawn_families()]
    assert benches == wanted
    decks = sorted(name for name in os.listdir(os.path.join(ROOT, "benches")) if name.startswith(("compare", "swing")))
    assert decks == sorted(os.path.basename(bench["deck"]) for bench in wanted)


def test_kit_cell_without_ports_fails():
    with pytest.raises(compare.CompareError, match="no netlist ports for sg13g2_made_up"):
        compare.deck({"amble_inxa3_1": [("sg13g2_made_up", {"A": "X", "Y": "S"})]}, {"sg13g2_inv_1": ["Y", "A"]})


# DELAYS
def ramp(edges, stop, vdd=1.2, rise=20e-12):
    """A waveform from (moment, level) edges, each a straight ramp of rise seconds."""
    times, values, level = [0.0], [0.0], 0.0
    for moment, new in edges:
        times += [moment, moment + rise]
        values += [level, new * vdd]
        level = new * vdd
    times.append(stop)
    values.append(level)
    return times, values


@pytest.mark.parametrize("first, second", [(30e-12, 50e-12), (50e-12, 30e-12)])
def test_worst_delay_whatever_the_order(first, second):
    picked = compare.worst([(3, "S", first), (4, "S", second)])
    assert picked[2] == pytest.approx(50e-12) and picked[0] == (3 if first > second else 4)


def test_worst_of_nothing_fails():
    with pytest.raises(compare.CompareError, match="no output moved"):
        compare.worst([])


def ideal_side(cell, vdd, delay, stuck=None):
    """Inputs ramping at each state change and outputs following after delay; stuck names an output
    that never moves."""
    states, order = stimulus.cell_sequence(cell)
    stop = stimulus.end_time(order)
    waves = []
    for pin in cell.inputs:
        edges = [(index * stimulus.STEP, states[state][pin]) for index, state in enumerate(order) if index]
        waves.append(ramp(edges, stop, vdd))
    for pin in cell.outputs:
        values = [catalogue.evaluate(cell, states[state])[pin] for state in order]
        edges = [(index * stimulus.STEP + delay, value) for index, value in enumerate(values) if index and pin != stuck]
        start = ramp([], stop, vdd) if values[0] == 0 else ramp([(0.0, 1)], stop, vdd, 1e-15)
        waves.append(ramp(edges, stop, vdd) if values[0] == 0 else
                     (start[0][:1] + ramp(edges, stop, vdd)[0][1:], [vdd] + ramp(edges, stop, vdd)[1][1:]))
    return waves


def test_delay_from_the_last_input_that_moved():
    cell = catalogue.cell("amble_inxa3_1")
    waves = ideal_side(cell, 1.2, 100e-12)
    found = compare.delays(cell, waves[:3], waves[3:], 1.2)
    # each output edge is 100 ps after the inputs' edge; both cross half way 10 ps into their ramps
    assert all(delay == pytest.approx(100e-12) for _, _, delay in found)
    # S and CO of inxa3 are inverses: both move whenever MAJ moves
    states, order = stimulus.cell_sequence(cell)
    moves = sum(1 for index in range(1, 65) if catalogue.evaluate(cell, states[order[index]])["CO"]
                != catalogue.evaluate(cell, states[order[index - 1]])["CO"])
    assert len(found) == 2 * moves


LEAKAGE = {"low": -2e-10, "high": -1e-10}


def test_transition_with_no_output_move_adds_no_delay_but_counts_in_energy():
    cell = catalogue.cell("amble_inxa3_1")
    waves = ideal_side(cell, 1.2, 100e-12)
    states, order = stimulus.cell_sequence(cell)
    # 000 to 001 leaves MAJ at 0, so no output of inxa3 moves
    quiet = [index for index in range(1, 65) if (order[index - 1], order[index]) == (0, 1)][0]
    found = compare.delays(cell, waves[:3], waves[3:], 1.2)
    assert quiet not in {index for index, _, _ in found}
    # a steady 1 uA from the cell's supply over the 130 ns is shared by the 56 transitions that
    # change an input; the 8 steps that hold a state take none
    stop = 65 * stimulus.STEP
    steady = ([0.0, stop], [-1e-6, -1e-6])
    figures = compare.side_figures(cell, waves + [steady, steady], 1.2, LEAKAGE)
    assert figures["energy"] == pytest.approx(1e-6 * stop * 1.2 / 56)
    assert figures["count"] == len(found)
    assert figures["leak_low"] == pytest.approx(2.4e-10) and figures["leak_high"] == pytest.approx(1.2e-10)


def test_energy_per_transition_of_a_hand_made_walk():
    # four steps of amble_ha_1 (states 00, 00, 11, 11, 00), of which two change the inputs; each of
    # those draws 6 fC from the supply in a 100 ps pulse of 60 uA
    cell = catalogue.cell("amble_ha_1")
    order = [0, 0, 3, 3, 0]
    stop = stimulus.end_time(order)
    times, currents = [0.0], [0.0]
    for index in stimulus.changes(order):
        start = index * stimulus.STEP + 50e-12
        times += [start, start + 1e-15, start + 100e-12, start + 100e-12 + 1e-15]
        currents += [0.0, -60e-6, -60e-6, 0.0]
    times.append(stop)
    currents.append(0.0)
    x = ramp([(2 * stimulus.STEP, 1), (4 * stimulus.STEP, 0)], stop)
    s = ramp([], stop)
    co = ramp([(2 * stimulus.STEP + 80e-12, 1), (4 * stimulus.STEP + 80e-12, 0)], stop)
    figures = compare.side_figures(cell, [x, x, s, co, (times, currents), (times, currents)], 1.2, LEAKAGE, order)
    # 2 * 6 fC * 1.2 V over 2 transitions: 7.2 fJ (dividing by all 4 steps would give 3.6)
    assert figures["energy"] == pytest.approx(7.2e-15, rel=1e-3)
    assert figures["input_energy"] == pytest.approx(7.2e-15, rel=1e-3)
    assert figures["count"] == 2 and figures["delay"] == pytest.approx(80e-12, abs=1e-13)


def test_walk_that_changes_nothing_fails():
    cell = catalogue.cell("amble_ha_1")
    flat = ramp([], 4 * stimulus.STEP)
    with pytest.raises(compare.CompareError, match="changes no input"):
        compare.side_figures(cell, [flat] * 6, 1.2, LEAKAGE, [0, 0, 0, 0])


def test_output_that_does_not_move_fails():
    cell = catalogue.cell("amble_inxa3_1")
    waves = ideal_side(cell, 1.2, 100e-12, stuck="S")
    with pytest.raises(compare.CompareError, match="output S does not cross VDD/2"):
        compare.delays(cell, waves[:3], waves[3:], 1.2)


def test_missing_samples_fail(tmp_path):
    with pytest.raises(ValueError, match="no samples"):
        compare.post(str(tmp_path), 1.2, ["amble_inxa3_1"])


# A RUN OF THE DECK (ideal waveforms written as the deck's wrdata lines would hold them)
def write_bench_run(folder, name, delay=100e-12, high=1.2):
    cell = catalogue.cell(name)
    stop = stimulus.end_time(stimulus.cell_sequence(cell)[1])
    steady = ([0.0, stop], [-1e-6, -1e-6])
    columns = []
    for side_delay in (delay, 2 * delay):
        columns += ideal_side(cell, 1.2, side_delay) + [steady, steady]
    # every column on one time axis, as wrdata writes them
    times = sorted({moment for moments, _ in columns for moment in moments})
    lines = [" ".join(f"{moment:.9e} {stimulus.value_at(*column, moment):.9e}" for column in columns)
             for moment in times]
    (folder / compare.SAMPLES).write_text("\n".join(lines) + "\n")
    for level, inputs in (("low", 0.0), ("high", high)):
        values = [value for _ in range(2) for value in [-1e-10] + [inputs] * len(cell.inputs)]
        (folder / compare.LEAKAGE[level]).write_text(" ".join(f"1.2 {value:.6e}" for value in values) + "\n")


def test_post_gives_the_figures_of_both_sides(tmp_path):
    write_bench_run(tmp_path, "amble_inxa3_1")
    figures = dict(line.split(" = ") for line in compare.post(str(tmp_path), 1.2, ["amble_inxa3_1"]))
    assert float(figures["amble_inxa3_1_delay_ratio"]) == pytest.approx(0.5, abs=1e-3)
    assert float(figures["amble_inxa3_1_delay_ps"]) == pytest.approx(100.0, abs=0.01)
    assert float(figures["amble_inxa3_1_energy_fj"]) == pytest.approx(1e-6 * 130e-9 * 1.2 / 56 * 1e15, abs=1e-3)
    assert float(figures["amble_inxa3_1_leakage_high_pw"]) == pytest.approx(120.0)
    assert set(figures) == {f"amble_inxa3_1_{figure}" for figure in compare.FIGURES}


def test_missing_operating_point_fails(tmp_path):
    write_bench_run(tmp_path, "amble_inxa3_1")
    (tmp_path / compare.LEAKAGE["high"]).unlink()
    with pytest.raises(ValueError, match="compare_leakage_high.txt: no values"):
        compare.post(str(tmp_path), 1.2, ["amble_inxa3_1"])


@pytest.mark.parametrize("level, share, passes", [("low", 0.11, False), ("low", 0.09, True),
                                                   ("high", 0.89, False), ("high", 0.91, True)])
def test_inputs_of_an_operating_point_just_past_their_level(tmp_path, level, share, passes):
    write_bench_run(tmp_path, "amble_inxa3_1")
    cell = catalogue.cell("amble_inxa3_1")
    values = [value for _ in range(2) for value in [-1e-10] + [share * 1.2] * len(cell.inputs)]
    (tmp_path / compare.LEAKAGE[level]).write_text(" ".join(f"1.2 {value:.6e}" for value in values) + "\n")
    if passes:
        assert compare.leakage_currents(str(tmp_path), [cell], 1.2)[("amble_inxa3_1", "kit")][level] == -1e-10
    else:
        with pytest.raises(compare.CompareError, match=f"not {level}"):
            compare.leakage_currents(str(tmp_path), [cell], 1.2)


def test_operating_point_with_the_inputs_left_low_fails(tmp_path):
    # what an alter of the hold source that did not take would leave
    write_bench_run(tmp_path, "amble_inxa3_1", high=0.0)
    with pytest.raises(compare.CompareError, match="input X of amble_inxa3_1_ours is at 0% of VDD, not high"):
        compare.post(str(tmp_path), 1.2, ["amble_inxa3_1"])


def test_samples_cut_short_fail(tmp_path):
    write_bench_run(tmp_path, "amble_inxa3_1")
    lines = (tmp_path / compare.SAMPLES).read_text().splitlines()
    (tmp_path / compare.SAMPLES).write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="before the walk ends"):
        compare.post(str(tmp_path), 1.2, ["amble_inxa3_1"])


def test_kit_figures_that_are_not_positive_fail():
    figures = {"delay": 1e-10, "count": 1, "worst": (1, "S", 1e-10), "energy": 1e-15, "input_energy": 0.0,
               "leak_low": 0.0, "leak_high": 0.0}
    with pytest.raises(compare.CompareError, match="not positive"):
        compare.cell_lines("amble_fa_1", figures, dict(figures, energy=0.0))


# THE RUN'S FIGURES (review finding R6: every compare figure of every drawn cell is in the run)
def write_run(folder, names, drop=None, unmeasured=None):
    items = []
    for name in names:
        for ratio in ("delay_ratio", "energy_ratio"):
            text = "not measured" if f"{name}_{ratio}" == unmeasured else "0.9 (at most 1)"
            items.append({"name": f"{name}_{ratio}", "status": "pass", "text": text})
    report = {"checks": {"spec": {"items": items, "notes": []}}, "figures": {f"{n}.area_um2": 20.0 for n in names}}
    (folder / "report.json").write_text(json.dumps(report))
    for family, members in layout.drawn_families(names).items():
        for temp in ("-40", "27", "125"):
            run = folder / "spec" / f"compare_{family}" / f"typ_1p20V_27C_temp_{temp}"
            run.mkdir(parents=True)
            lines = [f"{name}_{figure} = 1.5" for name in members for figure in compare.FIGURES
                     if (temp, f"{name}_{figure}") != drop]
            (run / "post.log").write_text("\n".join(lines) + "\n")
    return str(folder / "report.json")


def figures_of(path, names):
    return compare.run_figures(path, layout.drawn_families(names))


def test_every_figure_there_passes(tmp_path):
    path = write_run(tmp_path, ["amble_fa_1", "amble_ha_1"])
    found, rows = figures_of(path, ["amble_fa_1", "amble_ha_1"])
    assert compare.missing_figures(found, rows, ["amble_fa_1", "amble_ha_1"]) == []
    # the runs of both families at one temperature are read as one
    assert sorted(found) == ["typ_1p20V_27C temp=-40", "typ_1p20V_27C temp=125", "typ_1p20V_27C temp=27"]


def test_a_missing_figure_is_named(tmp_path):
    path = write_run(tmp_path, ["amble_fa_1", "amble_ha_1"], drop=("125", "amble_ha_1_kit_input_energy_fj"))
    found, rows = figures_of(path, ["amble_fa_1", "amble_ha_1"])
    assert compare.missing_figures(found, rows, ["amble_fa_1", "amble_ha_1"]) == [
        "typ_1p20V_27C temp=125: amble_ha_1_kit_input_energy_fj"]


def test_an_unmeasured_row_is_named(tmp_path):
    path = write_run(tmp_path, ["amble_fa_1"], unmeasured="amble_fa_1_energy_ratio")
    found, rows = figures_of(path, ["amble_fa_1"])
    assert compare.missing_figures(found, rows, ["amble_fa_1"]) == ["report: row amble_fa_1_energy_ratio is not measured"]


def test_a_missing_temperature_is_named(tmp_path):
    path = write_run(tmp_path, ["amble_fa_1"])
    import shutil
    shutil.rmtree(tmp_path / "spec" / "compare_fa" / "typ_1p20V_27C_temp_27")
    found, rows = figures_of(path, ["amble_fa_1"])
    assert "no compare run at 27 C" in compare.missing_figures(found, rows, ["amble_fa_1"])


def test_one_familys_missing_temperature_names_its_figures(tmp_path):
    path = write_run(tmp_path, ["amble_fa_1", "amble_ha_1"])
    import shutil
    shutil.rmtree(tmp_path / "spec" / "compare_ha" / "typ_1p20V_27C_temp_27")
    found, rows = figures_of(path, ["amble_fa_1", "amble_ha_1"])
    assert compare.missing_figures(found, rows, ["amble_fa_1", "amble_ha_1"]) == [
        f"typ_1p20V_27C temp=27: amble_ha_1_{figure}" for figure in compare.FIGURES]


def test_one_familys_missing_runs_fail(tmp_path):
    path = write_run(tmp_path, ["amble_fa_1", "amble_ha_1"])
    import shutil
    shutil.rmtree(tmp_path / "spec" / "compare_ha")
    with pytest.raises(compare.CompareError, match="compare_ha: no compare runs of the ha family"):
        figures_of(path, ["amble_fa_1", "amble_ha_1"])


def test_garbled_post_log_fails(tmp_path):
    path = write_run(tmp_path, ["amble_fa_1", "amble_ha_1"])
    (tmp_path / "spec" / "compare_ha" / "typ_1p20V_27C_temp_27" / "post.log").write_text("amble_ha_1_delay_ps = x\n")
    with pytest.raises(compare.CompareError, match="compare_ha/typ_1p20V_27C_temp_27/post.log:1: cannot read"):
        figures_of(path, ["amble_fa_1", "amble_ha_1"])


def test_run_without_compare_runs_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {"items": []}}}))
    with pytest.raises(compare.CompareError, match="no compare runs of the fa family"):
        figures_of(str(tmp_path / "report.json"), ["amble_fa_1"])


@pytest.mark.parametrize("damage, said", [
    (None, "every figure of 10 cells in 5 families is there at 3 points"),
    ("no runs", "compare_inxa2: no compare runs of the inxa2 family"),
    ("garbled", "compare_fa/typ_1p20V_27C_temp_125/post.log:37: cannot read 'amble_fa_2_delay_ps 12.5'"),
    ("no figure", "missing typ_1p20V_27C temp=-40: amble_inxa3_2_worst_transition"),
])
def test_check_reads_every_family(tmp_path, capsys, damage, said):
    names = layout.drawn_cells()
    path = write_run(tmp_path, names, drop=("-40", "amble_inxa3_2_worst_transition") if damage == "no figure" else None)
    if damage == "no runs":
        import shutil
        shutil.rmtree(tmp_path / "spec" / "compare_inxa2")
    if damage == "garbled":
        with open(tmp_path / "spec" / "compare_fa" / "typ_1p20V_27C_temp_125" / "post.log", "a") as handle:
            handle.write("amble_fa_2_delay_ps 12.5\n")
    assert compare.main(["check", "--report", path]) == (1 if damage else 0)
    assert said in capsys.readouterr()[1 if damage else 0]


def test_page_has_a_table_per_temperature(tmp_path):
    path = write_run(tmp_path, ["amble_inxa1_1"])
    found, rows = figures_of(path, ["amble_inxa1_1"])
    mappings = {"amble_inxa1_1": [("sg13g2_xnor2_1", {}), ("sg13g2_xnor2_1", {}), ("sg13g2_buf_1", {})]}
    text = compare.page(found, rows, ["amble_inxa1_1"], mappings, {"amble_inxa1_1": 39.917}, "run", path)
    assert text.startswith(".. Generated by amble_carry.compare")
    assert text.index("\n-40 C\n") < text.index("\n27 C\n") < text.index("\n125 C\n")
    assert "sg13g2_xnor2_1, sg13g2_xnor2_1, sg13g2_buf_1" in text


# CROSS-CHECK: one transition of amble_fa_1 at 27 C, the bench's step against a finer one
def one_transition(tmp_path, step):
    from amble_carry.characterise import spice
    from amble_carry.tech import kit_path
    import subprocess
    folder = tmp_path / step
    folder.mkdir()
    deck = open(os.path.join(ROOT, "tests", "cases", "compare_fa_one_transition.sp")).read()
    deck = deck.replace("EXTRACTED", os.path.join(ROOT, "build", "extracted", "amble_fa_1.spice"))
    deck = deck.replace("KITCELLS", kit_path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice"))
    (folder / "case.sp").write_text(deck.replace(".tran STEP", f".tran {step}"))
    spice.spiceinit(str(folder))
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout[-2000:]
    measured = spice.measures(result.stdout, ["delay", "dutq"], "case.sp")
    (tx, vx), (ts, vs), (ti, current) = stimulus.read_samples(str(folder / "compare_case.txt"), 3)
    ours_delay = stimulus.crossings(ts, vs, 0.6, 2e-9, 4e-9)[-1] - stimulus.crossings(tx, vx, 0.6, 2e-9, 4e-9)[0]
    ours_energy = stimulus.charge(ti, current, 2e-9, 4e-9) * 1.2
    return ours_delay, ours_energy, measured["delay"], -measured["dutq"] * 1.2


def test_one_transition_against_ngspice_and_a_finer_step(tmp_path):
    delay, energy, meas_delay, meas_energy = one_transition(tmp_path, "10p")
    fine_delay, fine_energy, _, _ = one_transition(tmp_path, "1p")
    # the bench's reading against ngspice's own measures of the same waveform
    assert delay == pytest.approx(meas_delay, abs=0.5e-12)
    assert energy == pytest.approx(meas_energy, rel=0.01)
    # the bench's 10 ps step against a 1 ps one
    assert delay == pytest.approx(fine_delay, rel=0.02)
    assert energy == pytest.approx(fine_energy, rel=0.02)
    # a delay of tens of ps from the input's edge and an energy of some fJ, not a swapped edge
    assert 20e-12 < delay < 200e-12 and 1e-15 < energy < 50e-15
    print(f"amble_fa_1 X rising, 27 C: {delay * 1e12:.2f} ps and {energy * 1e15:.3f} fJ at 10 ps; "
          f"{fine_delay * 1e12:.2f} ps and {fine_energy * 1e15:.3f} fJ at 1 ps")


# THE STEP (review finding R14): one family's deck at the bench's setting against the same deck at
# 1 ps steps, every output edge that a delay reads, of both sides
def family_run(folder, family, setting):
    names = layout.drawn_families()[family]
    text = compare.family_deck(family, str(folder / "mapped"), **setting)
    _, cost = bench_step.run_deck(folder, text, "tt", 1.2, 27, os.path.join(ROOT, bench_step.EXTRACTED))
    edges, charges = bench_step.compare_readings(str(folder), names, 1.2)
    figures = dict(line.split(" = ") for line in compare.post(str(folder), 1.2, names))
    return edges, {key: float(value) for key, value in figures.items()}, cost


@pytest.fixture(scope="module")
def half_adders(tmp_path_factory):
    folder = tmp_path_factory.mktemp("half_adders")
    names = layout.drawn_families()["ha"]
    return names, family_run(folder / "bench", "ha", {}), family_run(folder / "reference", "ha", compare.REFERENCE)


def test_every_output_edge_at_the_benchs_step_holds_to_1_ps(half_adders):
    names, (edges, figures, cost), (reference, reference_figures, reference_cost) = half_adders
    gap, key = bench_step.largest_gap(edges, reference)
    print(f"half adders at 27 C: {len(edges)} output edges, the largest gap {gap * 1e12:.3f} ps ({key}) from the "
          f"1 ps run; {cost['points']} time points against {reference_cost['points']}")
    # 28 output moves of each side in the 12 transitions of each half adder
    assert len(edges) == 56
    assert gap <= bench_step.EDGE_LIMIT
    for name in names:
        for figure in ("delay_ps", "kit_delay_ps", "energy_fj", "kit_energy_fj"):
            assert figures[f"{name}_{figure}"] == pytest.approx(reference_figures[f"{name}_{figure}"], rel=0.01)


def test_leakage_of_the_bench_against_a_second_deck(half_adders, tmp_path):
    from amble_carry.characterise import spice
    names, (_, figures, _), _ = half_adders
    name = names[0]
    deck = open(os.path.join(ROOT, "tests", "cases", "compare_leakage_ha1.sp")).read()
    for cell, placeholder in ((name, "EXTRACTED_DUT"), ("sg13g2_buf_1", "EXTRACTED_BUF"), ("sg13g2_inv_1", "EXTRACTED_INV")):
        deck = deck.replace(placeholder, os.path.join(ROOT, bench_step.EXTRACTED, cell + ".spice"))
    output = spice.run(str(tmp_path), deck)
    currents = [float(line.split()[-1]) for line in output.text.splitlines() if line.startswith("i(vdut) = ")]
    assert len(currents) == 2, output.text[-2000:]
    low, high = (-current * 1.2 * 1e12 for current in currents)
    print(f"{name} leakage at 27 C: bench {figures[f'{name}_leakage_low_pw']} and {figures[f'{name}_leakage_high_pw']} pW, "
          f"second deck {low:.1f} and {high:.1f} pW")
    assert figures[f"{name}_leakage_low_pw"] == pytest.approx(low, rel=0.01)
    assert figures[f"{name}_leakage_high_pw"] == pytest.approx(high, rel=0.01)
    # low and high are not swapped: this cell leaks more with both inputs high
    assert high > 1.05 * low


# TARGETS OF THE THIRD PLAN
SITE = 0.48 * 3.78


def target_figures(**changes):
    figures = {"delay_ps": 100.0, "kit_delay_ps": 100.0, "worst_delay_ps": 115.0, "kit_worst_delay_ps": 100.0,
               "energy_fj": 8.5, "kit_energy_fj": 10.0, "input_energy_fj": 11.5, "kit_input_energy_fj": 10.0}
    figures.update(changes)
    return {f"amble_inxa1_1_{key}": value for key, value in figures.items()}


def test_width_targets_from_the_kit_equivalent():
    assert compare.target_sites("amble_inxa1_1", 20 * SITE) == 15
    assert compare.target_sites("amble_inxa3_2", 21 * SITE) == 15
    assert compare.target_sites("amble_ha_1", 13 * SITE) == 10
    assert compare.target_sites("amble_ha_2", 19 * SITE) == 14


def test_figures_on_their_targets_are_met():
    rows, sites = compare.against_targets(target_figures(), "amble_inxa1_1", 15 * SITE, 20 * SITE)
    assert sites == 15
    assert [(figure, met) for figure, _, _, met in rows] == [
        ("mean delay", True), ("worst delay", True), ("area", True), ("energy", True), ("energy with drivers", True)]


@pytest.mark.parametrize("figure, changes, area_sites", [
    ("mean delay", {"delay_ps": 100.2}, 15),
    ("worst delay", {"worst_delay_ps": 115.2}, 15),
    ("area", {}, 16),
    ("energy", {"energy_fj": 8.52, "input_energy_fj": 11.48}, 15),
    ("energy with drivers", {"input_energy_fj": 11.52}, 15),
])
def test_a_figure_just_past_its_target_is_a_miss(figure, changes, area_sites):
    rows, _ = compare.against_targets(target_figures(**changes), "amble_inxa1_1", area_sites * SITE, 20 * SITE)
    assert [name for name, _, _, met in rows if not met] == [figure]


@pytest.mark.parametrize("sites, met", [(12, True), (13, False)])
def test_a_cell_wider_than_in_the_first_release_misses_its_area(sites, met):
    # amble_inxa3_1 was 12 sites, and 0.75 of its kit equivalent's 18 is 13
    figures = {key.replace("amble_inxa1_1", "amble_inxa3_1"): value for key, value in target_figures().items()}
    rows, _ = compare.against_targets(figures, "amble_inxa3_1", sites * SITE, 18 * SITE)
    assert [met for figure, _, _, met in rows if figure == "area"] == [met]
    assert compare.sites_column("amble_inxa3_1", sites, 18 * SITE) == f"{sites} (13{'' if met else ', 12 before'})"


def test_a_figure_missing_at_the_targets_temperature_fails():
    figures = target_figures()
    del figures["amble_inxa1_1_kit_input_energy_fj"]
    with pytest.raises(compare.CompareError, match="no kit_input_energy_fj at 27 C"):
        compare.against_targets(figures, "amble_inxa1_1", 15 * SITE, 20 * SITE)


def test_a_kit_figure_that_is_not_positive_fails():
    with pytest.raises(compare.CompareError, match="not positive"):
        compare.against_targets(target_figures(kit_worst_delay_ps=0.0), "amble_inxa1_1", 15 * SITE, 20 * SITE)


def test_page_names_each_miss(tmp_path):
    path = write_run(tmp_path, ["amble_inxa1_1"])
    found, rows = figures_of(path, ["amble_inxa1_1"])
    mappings = {"amble_inxa1_1": [("sg13g2_xnor2_1", {}), ("sg13g2_xnor2_1", {}), ("sg13g2_buf_1", {})]}
    text = compare.page(found, rows, ["amble_inxa1_1"], mappings, {"amble_inxa1_1": 22 * SITE}, "run", path)
    table = text[text.index("\nTargets\n"):text.index("\n-40 C\n")]
    # every figure of write_run is 1.5, so each ratio is 1.00: the width and the energy miss
    assert "     - 22 (15)" in table
    assert "area 1.100, energy 1.000. Not redrawn yet." in table
