import os
import subprocess
import sys

import hdl21 as h
import pytest

from amble_carry import catalogue, layout
from amble_carry.schematics import Schematic, build, check

CASES = os.path.join(os.path.dirname(__file__), "cases")
DRAWN = layout.drawn_cells()


def netlist(name, folder):
    path = os.path.join(folder, name + ".spice")
    with open(path, "w") as handle:
        h.netlist(build(name), handle, fmt="spice")
    return path


@pytest.mark.parametrize("name", DRAWN)
def test_pin_rules_hold(name, tmp_path):
    # inputs reach gates only, outputs come from stages of the drive's inverter and drive no gate in the cell
    path = netlist(name, tmp_path)
    cell = catalogue.cell(name)
    assert check.check_file(path, cell.inputs, cell.outputs, cell.drive) == []


# OUTPUT RULES (tests/cases/schematic_output_stages.spice: A -> m -> Y, and Z from zgate)
def output_case(tmp_path, wn="740n", wp="1120n", zgate="m", drive=1):
    text = open(os.path.join(CASES, "schematic_output_stages.spice")).read()
    path = tmp_path / "case.spice"
    text = text.format(wn=wn, wp=wp, zgate=zgate)
    if drive == 2:
        # Z's stage at inv_2's widths, so that only Y's stage is judged
        text = text.replace("+ Z m VSS VSS\n+ sg13_lv_nmos\n+ w='740n'", "+ Z m VSS VSS\n+ sg13_lv_nmos\n+ w='1480n'")
        text = text.replace("+ Z m VDD VDD\n+ sg13_lv_pmos\n+ w='1120n'", "+ Z m VDD VDD\n+ sg13_lv_pmos\n+ w='2240n'")
    path.write_text(text)
    return check.check_file(str(path), ("A",), ("Y", "Z"), drive)


@pytest.mark.parametrize("wn, wp, passes", [
    ("740n", "1120n", True),
    ("0.735u", "1120n", False),     # 5 nm under inv_1's NMOS
    ("740n", "1.115u", False),      # 5 nm under inv_1's PMOS
    ("1.48u", "2.24u", True),
])
def test_output_stage_of_inv1_size(tmp_path, wn, wp, passes):
    faults = output_case(tmp_path, wn, wp)
    if passes:
        assert faults == []
    else:
        assert faults == [f"case: output Y does not come from a static stage of inv_1 size: its stage is "
                          f"{0.735 if wn != '740n' else 0.74:.3f} um NMOS and {1.115 if wp != '1120n' else 1.12:.3f} um "
                          f"PMOS, under inv_1's 0.74 and 1.12 um"]


# At drive 2 the stage must hold sg13g2_inv_2's 1.48 and 2.24 um (Y's stage; Z's stage is set to
# 1.48 and 2.24 um)
@pytest.mark.parametrize("wn, wp, passes", [
    ("1.48u", "2.24u", True),
    ("1.475u", "2.24u", False),     # 5 nm under inv_2's NMOS
    ("1.48u", "2.235u", False),     # 5 nm under inv_2's PMOS
    ("740n", "1120n", False),       # one inv_1 finger
])
def test_output_stage_of_inv2_size_at_drive_2(tmp_path, wn, wp, passes):
    faults = output_case(tmp_path, wn, wp, drive=2)
    if passes:
        assert faults == []
    else:
        assert faults == [f"case: output Y does not come from a static stage of inv_2 size: its stage is "
                          f"{float(wn.rstrip('un')) / (1000 if wn.endswith('n') else 1):.3f} um NMOS and "
                          f"{float(wp.rstrip('un')) / (1000 if wp.endswith('n') else 1):.3f} um PMOS, under inv_2's "
                          f"1.48 and 2.24 um"]


@pytest.mark.parametrize("name", [name for name in catalogue.cells() if catalogue.cell(name).drive == 2])
def test_drive_2_stage_as_one_finger_is_caught(name, tmp_path, monkeypatch):
    # the drive-2 schematic drawn with one inv_1 finger an output
    monkeypatch.setattr(Schematic, "output", lambda self, out, into: self.inverter(out, into))
    path = netlist(name, tmp_path)
    cell = catalogue.cell(name)
    faults = check.check_file(path, cell.inputs, cell.outputs, cell.drive)
    assert sorted(fault.split(":")[1].strip().split()[1] for fault in faults) == ["CO", "S"]


@pytest.mark.parametrize("count, passes", [("2", True), ("1", False)])
def test_multiplier_counts_in_the_stage_width(tmp_path, count, passes):
    text = open(os.path.join(CASES, "schematic_output_stages.spice")).read().format(wn="370n", wp="560n", zgate="m")
    path = tmp_path / "case.spice"
    path.write_text(text.replace("w='370n' l='130n' ng='1' m='1'", f"w='370n' l='130n' ng='1' m='{count}'")
                    .replace("w='560n' l='130n' ng='1' m='1'", f"w='560n' l='130n' ng='1' m='{count}'"))
    faults = check.check_file(str(path), ("A",), ("Y", "Z"))
    assert (faults == []) is passes


# m='2=3' was read as 2 by a mutant of the reader
@pytest.mark.parametrize("multiplier", ["1.5", "2=3"])
def test_garbled_multiplier_fails(tmp_path, multiplier):
    text = open(os.path.join(CASES, "schematic_output_stages.spice")).read().format(wn="740n", wp="1120n", zgate="m")
    path = tmp_path / "case.spice"
    path.write_text(text.replace("w='740n' l='130n' ng='1' m='1'", f"w='740n' l='130n' ng='1' m='{multiplier}'", 1))
    with pytest.raises(check.NetlistError, match="cannot read the multiplier"):
        check.check_file(str(path), ("A",), ("Y", "Z"))


def test_output_that_drives_a_gate_is_caught(tmp_path):
    faults = output_case(tmp_path, zgate="Y")
    assert faults == ["case: output Y drives the gate of xmn4", "case: output Y drives the gate of xmp5"]


def test_output_through_a_pass_device_is_caught(tmp_path):
    # Z's NMOS passes m instead of pulling to VSS, and m also drives Y's stage
    text = open(os.path.join(CASES, "schematic_output_stages.spice")).read().format(wn="740n", wp="1120n", zgate="A")
    path = tmp_path / "case.spice"
    path.write_text(text.replace("+ Z A VSS VSS", "+ Z A m VSS"))
    faults = check.check_file(str(path), ("A",), ("Y", "Z"))
    assert faults == ["case: output Z does not come from a static stage of inv_1 size: its inner node m drives the "
                      "gate of xmn2, xmp3"]


# COMPLEX-GATE OUTPUTS (the channel-connected stage between the pin and the rails)
def complex_case(tmp_path, wn="740n", wp="1120n", w_n="740n", w_p="1120n", drive=1, edit=None):
    text = open(os.path.join(CASES, "schematic_complex_output.spice")).read().format(wn=wn, wp=wp, w_n=w_n, w_p=w_p)
    if edit:
        text = edit(text)
    path = tmp_path / "complex.spice"
    path.write_text(text)
    return check.check_file(str(path), ("A", "B", "C"), ("Y",), drive)


@pytest.mark.parametrize("wn, wp, fault", [
    ("740n", "1120n", None),
    ("0.735u", "1120n", "xmn0 is 0.735 um, under inv_1's 0.74 um NMOS"),       # 5 nm under inv_1's NMOS
    ("740n", "1.115u", "xmp5 is 1.115 um, under inv_1's 1.12 um PMOS"),        # 5 nm under inv_1's PMOS
    ("960n", "1240n", None),
])
def test_mirror_stage_at_the_pin(tmp_path, wn, wp, fault):
    faults = complex_case(tmp_path, wn, wp)
    assert faults == ([] if fault is None else
                      [f"complex: output Y does not come from a static stage of inv_1 size: {fault}"])


def test_mirror_stage_of_one_finger_at_drive_2_is_caught(tmp_path):
    faults = complex_case(tmp_path, drive=2)
    assert faults == ["complex: output Y does not come from a static stage of inv_2 size: xmn0 is 0.740 um, "
                      "under inv_2's 1.48 um NMOS"]


def test_parallel_fingers_count_together_at_drive_2(tmp_path):
    # every device of the stage as two inv_1 fingers
    def fingers(text):
        return text.replace("ng='1' m='1'", "ng='1' m='2'")
    assert complex_case(tmp_path, drive=2, edit=fingers) == []


@pytest.mark.parametrize("wn, passes", [("370n", False), ("735n", False), ("740n", True)])
def test_two_high_stack_narrower_than_inv1_is_caught(tmp_path, wn, passes):
    # two 0.37 um NMOS in series sum to 0.74 um, and must not pass as one inv_1 device
    text = open(os.path.join(CASES, "schematic_nand_output.spice")).read().format(wn=wn)
    path = tmp_path / "nand.spice"
    path.write_text(text)
    faults = check.check_file(str(path), ("A", "B"), ("Y",))
    width = float(wn.rstrip("n")) / 1000
    assert faults == ([] if passes else
                      [f"nand: output Y does not come from a static stage of inv_1 size: xmn0 is {width:.3f} um, "
                       f"under inv_1's 0.74 um NMOS"])


@pytest.mark.parametrize("edit, reason", [
    (lambda text: text.replace("+ a C Y VSS", "+ a VDD Y VSS"), "the gate of xmn2 is tied to a rail"),
    (lambda text: text.replace("+ VSS A a VSS", "+ VDD A a VSS"), "xmn3 join it to the rail of the other row"),
    (lambda text: text.replace("+ VDD A d VDD", "+ A A d VDD").replace("+ d B VDD VDD", "+ d B A VDD")
     .replace("+ e A VDD VDD", "+ e A A VDD"), "it has no path to VDD"),
    (lambda text: text.replace(".ENDS", "xmn10\n+ q d VSS VSS\n+ sg13_lv_nmos\n+ w='740n' l='130n' ng='1' m='1'\n"
                                        ".ENDS"), "its inner node d drives the gate of xmn10"),
    (lambda text: text.replace("+ A B C Y VDD VSS", "+ A B C Y Z VDD VSS").replace("+ b A VSS VSS", "+ Z A VSS VSS")
     .replace("+ Y B b VSS", "+ Y B Z VSS"), "its inner node Z is the port Z"),
])
def test_complex_stage_rules(tmp_path, edit, reason):
    faults = [fault for fault in complex_case(tmp_path, edit=edit) if "static stage" in fault]
    assert faults == [f"complex: output Y does not come from a static stage of inv_1 size: {reason}"]


def test_garbled_width_fails(tmp_path):
    text = open(os.path.join(CASES, "schematic_output_stages.spice")).read().format(wn="7x0n", wp="1120n", zgate="m")
    path = tmp_path / "case.spice"
    path.write_text(text)
    with pytest.raises(check.NetlistError, match="cannot read the width"):
        check.check_file(str(path), ("A",), ("Y", "Z"))


def test_command_holds_the_output_rules(tmp_path, capsys):
    # amble_inxa3_2 with S taken from CO instead of from m
    path = netlist("amble_inxa3_2", tmp_path)
    text = open(path).read()
    assert text.count("+ S m V") == 4
    open(path, "w").write(text.replace("+ S m V", "+ S CO V"))
    assert check.main([path]) == 1
    err = capsys.readouterr().err
    assert "amble_inxa3_2: output CO drives the gate of" in err


@pytest.mark.parametrize("name", DRAWN)
def test_ports_follow_the_catalogue(name, tmp_path):
    with open(netlist(name, tmp_path)) as handle:
        cell, ports, devices = check.read_subckt(handle.read())
    assert cell == name
    assert tuple(ports) == catalogue.cell(name).ports


def test_sizes_carry_a_prefix(tmp_path):
    with open(netlist("amble_inxa2_1", tmp_path)) as handle:
        text = handle.read()
    assert "w='740n'" in text and "w='1120n'" in text
    assert "w='0.74'" not in text


@pytest.mark.parametrize("name, count", [("amble_inxa1_1", 30), ("amble_inxa2_1", 22), ("amble_inxa3_1", 22),
                                         ("amble_fa_1", 28), ("amble_ha_1", 14), ("amble_inxa1_2", 34),
                                         ("amble_inxa2_2", 26), ("amble_inxa3_2", 20), ("amble_fa_2", 32),
                                         ("amble_ha_2", 18)])
def test_device_count(name, count, tmp_path):
    with open(netlist(name, tmp_path)) as handle:
        _, _, devices = check.read_subckt(handle.read())
    assert len(devices) == count


def test_input_on_a_source_is_caught():
    faults = check.check_file(os.path.join(CASES, "schematic_ci_on_source.spice"), ("X", "Y", "CI"))
    assert any("input CI reaches the source of xmn0" in fault for fault in faults)
    assert not any("the gate" in fault for fault in faults)


def test_command_fails_on_an_input_on_a_source(tmp_path, capsys):
    path = tmp_path / "amble_inxa2_1.spice"
    path.write_text(open(os.path.join(CASES, "schematic_ci_on_source.spice")).read())
    assert check.main([str(path)]) == 1
    assert "input CI reaches the source" in capsys.readouterr().err


def test_garbled_netlist_fails():
    with pytest.raises(check.NetlistError, match="cannot read xmn0"):
        check.check_file(os.path.join(CASES, "schematic_garbled.spice"), ("X",))


def test_unended_subcircuit_fails():
    with pytest.raises(check.NetlistError, match="no .ENDS"):
        check.check_file(os.path.join(CASES, "schematic_no_ends.spice"), ("X",))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(check.NetlistError, match="missing.spice"):
        check.check_file(str(tmp_path / "missing.spice"), ("X",))


def test_input_that_reaches_no_gate_fails():
    with pytest.raises(check.NetlistError, match="input VDD of amble_inxa2_1 reaches no gate"):
        check.check_file(os.path.join(CASES, "schematic_ci_on_source.spice"), ("X", "CI", "VDD"))


def test_command_names_an_unknown_cell_in_one_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "amble_carry.schematics", str(tmp_path), "nokit_cell"],
                            capture_output=True, text=True, cwd=os.path.dirname(os.path.dirname(__file__)))
    assert result.returncode != 0
    assert result.stderr.strip().splitlines() == [
        "schematics: unknown cell nokit_cell; known cells are " + ", ".join(catalogue.cells())]
    assert not list(tmp_path.iterdir())
