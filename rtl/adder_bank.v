// Bank of eight-bit adders with registered operands, select and result, for sign-off of the cells.
module adder_bank #(
    // One bit an adder (index = sel): 0 exact, 1 to 3 KIND 1 to 3 at NAB 4, all at drive 1, then
    // the same four at drive 2. An adder is in the bank only when its cells are drawn; all are.
    parameter [7:0] BUILT = 8'b1111_1111
) (
    input  wire       clk,
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire [2:0] sel,
    output reg  [8:0] result
);

    reg  [7:0] a_q;
    reg  [7:0] b_q;
    reg  [2:0] sel_q;
    wire [8:0] sums [0:7];

    // OPERANDS
    always @(posedge clk) begin
        a_q   <= a;
        b_q   <= b;
        sel_q <= sel;
    end

    // ADDERS
    genvar adder;
    generate
        for (adder = 0; adder < 8; adder = adder + 1) begin : adders
            if (BUILT[adder]) begin : built
                rca8 #(
                    .NAB(adder % 4 == 0 ? 0 : 4),
                    .KIND(adder % 4 == 0 ? 2 : adder % 4),
                    .DRIVE(adder < 4 ? 1 : 2)
                ) u_rca8 (.A(a_q), .B(b_q), .S(sums[adder][7:0]), .CO(sums[adder][8]));
            end else begin : absent
                assign sums[adder] = 9'd0;
            end
        end
    endgenerate

    // RESULT
    always @(posedge clk) begin
        result <= sums[sel_q];
    end

endmodule
