import os
import subprocess

import pytest

from amble_carry import bank, kit_views, layout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FINAL = os.path.join(ROOT, "build", "block", "6_final.v")

BENCH = """`timescale 1ns/10ps
module bench;
    reg clk = 1'b0;
    reg [7:0] a = 8'd0;
    reg [7:0] b = 8'd0;
    reg [2:0] sel = 3'd{sel};
    wire [8:0] result;
    integer pair;
    integer out;

    adder_bank dut (.clk(clk), .a(a), .b(b), .sel(sel), .result(result));

    // Operands enter at one rising edge and their sum leaves at the next. The result is read at
    // the falling edge, after the registers have taken their new values.
    initial begin
        out = $fopen("sums.txt");
        for (pair = 0; pair <= 65536; pair = pair + 1) begin
            a = pair[15:8];
            b = pair[7:0];
            #5 clk = 1'b1;
            #5 clk = 1'b0;
            if (pair > 0)
                $fdisplay(out, "%0d %0d", pair - 1, result);
        end
        $fclose(out);
        $finish;
    end
endmodule
"""


def test_bank_holds_the_adders_whose_cells_are_drawn():
    expected = [adder.index for adder in bank.built(layout.drawn_cells())]
    assert bank.rtl_built(os.path.join(ROOT, bank.BANK_RTL)) == expected


@pytest.mark.parametrize("index", bank.rtl_built(os.path.join(ROOT, bank.BANK_RTL)))
def test_final_netlist_adds_every_pair(index, tmp_path):
    assert os.path.isfile(FINAL), "run make block first"
    adder = bank.ADDERS[index]
    (tmp_path / "bench.v").write_text(BENCH.format(sel=index))
    views = [os.path.join(ROOT, "views", "verilog", f"{cell}.v") for cell in layout.drawn_cells()]
    compile_ = subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "bench.v", FINAL, *views,
                               *kit_views.models()], cwd=tmp_path, capture_output=True, text=True)
    assert compile_.returncode == 0, compile_.stderr[-3000:]
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-3000:]
    lines = (tmp_path / "sums.txt").read_text().split("\n")
    results = {}
    for line in lines:
        if not line:
            continue
        pair, value = line.split()
        assert value.isdigit(), f"pair {pair} gives {value}"
        results[int(pair)] = int(value)
    assert sorted(results) == list(range(65536)), "the bench did not report every pair"
    wrong = [pair for pair in range(65536) if results[pair] != bank.result(adder, pair >> 8, pair & 255)]
    assert not wrong, f"{adder.name}: {len(wrong)} pairs differ from the cell rule, first {wrong[:5]}"
    if adder.nab == 0:
        assert all(results[pair] == (pair >> 8) + (pair & 255) for pair in range(65536))
