import dataclasses
import filecmp
import itertools
import subprocess
from pathlib import Path

import pytest

from amble_carry import catalogue, verilog

VIEWS = Path(__file__).resolve().parent.parent / "views" / "verilog"

NAMES = [
    "amble_inxa1_1", "amble_inxa1_2",
    "amble_inxa2_1", "amble_inxa2_2",
    "amble_inxa3_1", "amble_inxa3_2",
    "amble_fa_1", "amble_fa_2",
    "amble_ha_1", "amble_ha_2",
]


def majority(x, y, ci):
    return (x & y) | (x & ci) | (y & ci)


EXPECTED = {
    "fa": lambda x, y, ci: {"S": x ^ y ^ ci, "CO": majority(x, y, ci)},
    "ha": lambda x, y: {"S": x ^ y, "CO": x & y},
    "inxa1": lambda x, y, ci: {"S": x ^ y ^ ci, "CO": ci},
    "inxa2": lambda x, y, ci: {"S": (x ^ y) | ci, "CO": majority(x, y, ci)},
    "inxa3": lambda x, y, ci: {"S": 1 - majority(x, y, ci), "CO": majority(x, y, ci)},
}


def vectors(cell):
    return [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]


def test_cell_list():
    assert catalogue.cells() == NAMES
    assert catalogue.families() == ("inxa1", "inxa2", "inxa3", "fa", "ha")
    for name in NAMES:
        cell = catalogue.cell(name)
        assert name == f"amble_{cell.family}_{cell.drive}"
        assert cell.outputs == ("S", "CO")
        assert cell.ports == cell.inputs + ("S", "CO", "VDD", "VSS")
        assert not cell.pass_transistor


@pytest.mark.parametrize("name", NAMES)
def test_function(name):
    cell = catalogue.cell(name)
    assert cell.inputs == (("X", "Y") if cell.family == "ha" else ("X", "Y", "CI"))
    for vector in vectors(cell):
        assert catalogue.evaluate(cell, vector) == EXPECTED[cell.family](*vector.values()), vector


@pytest.mark.parametrize("name", NAMES)
def test_verilog_model(name, tmp_path):
    cell = catalogue.cell(name)
    inputs = ", ".join(cell.inputs)
    connections = ", ".join(f".{pin}({pin})" for pin in cell.inputs + cell.outputs)
    bench = tmp_path / "bench.v"
    bench.write_text(
        "`timescale 1ns/10ps\n"
        "module bench;\n"
        f"\treg {inputs};\n"
        f"\twire {', '.join(cell.outputs)};\n"
        "\tinteger code;\n"
        f"\t{name} dut ({connections});\n"
        "\tinitial\n"
        f"\t\tfor (code = 0; code < {2 ** len(cell.inputs)}; code = code + 1) begin\n"
        f"\t\t\t{{{inputs}}} = code;\n"
        f"\t\t\t#1 $display(\"{'%b' * len(cell.outputs)}\", {', '.join(cell.outputs)});\n"
        "\t\tend\n"
        "endmodule\n"
    )
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-o", str(image), str(bench), str(VIEWS / f"{name}.v")], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)

    expected = []
    for vector in vectors(cell):
        outputs = catalogue.evaluate(cell, vector)
        expected.append("".join(str(outputs[pin]) for pin in cell.outputs))
    assert result.stdout.split() == expected


def test_errors():
    fa = catalogue.cell("amble_fa_1")
    with pytest.raises(ValueError, match="garbled"):
        catalogue.evaluate(dataclasses.replace(fa, functions={"S": "X ^ (Y", "CO": "X &"}), {"X": 0, "Y": 0, "CI": 0})
    with pytest.raises(ValueError, match="unknown pin"):
        catalogue.evaluate(catalogue.cell("amble_ha_1"), {"X": 0, "Y": 1, "CI": 0})
    with pytest.raises(ValueError, match="unknown pin"):
        catalogue.evaluate_expression("X & Z", {"X": 1, "Y": 0})
    with pytest.raises(KeyError, match="amble_nand_1"):
        catalogue.cell("amble_nand_1")


@pytest.mark.parametrize("expression", ["X | )", "X & | Y", "X & |", "X )"])
def test_stray_operator_or_parenthesis_is_garbled(expression):
    with pytest.raises(ValueError, match="garbled"):
        catalogue.parse(expression)


def test_views_are_current(tmp_path):
    # the timed views take their specify delays from the committed typical Liberty
    verilog.write(tmp_path, catalogue.cells(), str(VIEWS.parent / "lib" / "amble_carry_typ_1p20V_27C.lib"))
    committed = sorted(path.name for path in VIEWS.glob("*.v"))
    assert committed == sorted(path.name for path in tmp_path.glob("*.v"))
    match, mismatch, errors = filecmp.cmpfiles(VIEWS, tmp_path, committed, shallow=False)
    assert mismatch == [] and errors == []
