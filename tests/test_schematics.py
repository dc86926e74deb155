import os

import hdl21 as h
import pytest

from amble_carry import catalogue, layout
from amble_carry.schematics import build, check

CASES = os.path.join(os.path.dirname(__file__), "cases")
DRAWN = layout.drawn_cells()


def netlist(name, folder):
    path = os.path.join(folder, name + ".spice")
    with open(path, "w") as handle:
        h.netlist(build(name), handle, fmt="spice")
    return path


@pytest.mark.parametrize("name", DRAWN)
def test_inputs_reach_gates_only(name, tmp_path):
    path = netlist(name, tmp_path)
    assert check.check_file(path, catalogue.cell(name).inputs) == []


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


@pytest.mark.parametrize("name, count", [("amble_inxa2_1", 22), ("amble_fa_1", 28)])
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
