import os
import subprocess

from amble_carry import bank, kit_views, layout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FINAL = os.path.join(ROOT, "build", "block", "6_final.v")

BENCH = """`timescale 1ns/10ps
module bench;
    reg clk = 1'b0;
    reg [7:0] a = 8'd0;
    reg [7:0] b = 8'd0;
    reg [2:0] sel = 3'd0;
    wire [8:0] result;
    integer step;
    integer out;

    adder_bank dut (.clk(clk), .a(a), .b(b), .sel(sel), .result(result));

    // Each pair is held for eight cycles while sel walks every adder, so that the adders switch once
    // a pair. Operands and select enter at one rising edge and the sum leaves at the next. The
    // result is read at the falling edge, after the registers have taken their new values.
    initial begin
        out = $fopen("sums.txt");
        for (step = 0; step <= 8 * 65536; step = step + 1) begin
            a = step[18:11];
            b = step[10:3];
            sel = step[2:0];
            #5 clk = 1'b1;
            #5 clk = 1'b0;
            if (step > 0)
                $fdisplay(out, "%0d %0d %0d", (step - 1) >> 3, (step - 1) & 7, result);
        end
        $fclose(out);
        $finish;
    end
endmodule
"""


def test_bank_holds_the_adders_whose_cells_are_drawn():
    expected = [adder.index for adder in bank.built(layout.drawn_cells())]
    assert bank.rtl_built(os.path.join(ROOT, bank.BANK_RTL)) == expected


def read_sums(path):
    """{(pair, sel): result} of the bench's output file."""
    results = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line:
            continue
        words = line.split()
        assert len(words) == 3 and all(word.isdigit() for word in words), f"{path}:{number}: {line!r}"
        pair, sel, value = (int(word) for word in words)
        results[(pair, sel)] = value
    return results


def test_final_netlist_adds_every_pair_in_every_adder(tmp_path):
    assert os.path.isfile(FINAL), "run make block first"
    (tmp_path / "bench.v").write_text(BENCH)
    views = [os.path.join(ROOT, "views", "verilog", f"{cell}.v") for cell in layout.drawn_cells()]
    compile_ = subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "bench.v", FINAL, *views,
                               *kit_views.models()], cwd=tmp_path, capture_output=True, text=True)
    assert compile_.returncode == 0, compile_.stderr[-3000:]
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=900)
    assert run.returncode == 0, run.stdout[-3000:]
    results = read_sums(tmp_path / "sums.txt")
    assert sorted(results) == [(pair, sel) for pair in range(65536) for sel in range(8)], \
        "the bench did not report every pair of every adder"
    wrong = {}
    for index in bank.rtl_built(os.path.join(ROOT, bank.BANK_RTL)):
        adder = bank.ADDERS[index]
        wrong[adder.name] = [pair for pair in range(65536)
                             if results[(pair, index)] != bank.result(adder, pair >> 8, pair & 255)]
        if adder.nab == 0:
            assert all(results[(pair, index)] == (pair >> 8) + (pair & 255) for pair in range(65536))
    assert not any(wrong.values()), {name: f"{len(pairs)} pairs differ, first {pairs[:5]}"
                                     for name, pairs in wrong.items() if pairs}
