// Eight-bit ripple-carry adder with approximate cells in the low bits.
module rca8 #(parameter NAB = 4, parameter KIND = 2, parameter DRIVE = 1) (
    input  wire [7:0] A,
    input  wire [7:0] B,
    output wire [7:0] S,
    output wire       CO
);

    wire [8:0] carry;
    wire       carry_in_low;

    // BIT 0
    generate
        if (NAB == 0) begin : bit0_exact
            amble_half_adder #(.DRIVE(DRIVE)) u_cell (.X(A[0]), .Y(B[0]), .S(S[0]), .CO(carry[1]));
        end else begin : bit0_approximate
            sg13g2_tielo u_tie (.L_LO(carry_in_low));
            amble_approximate #(.KIND(KIND), .DRIVE(DRIVE)) u_cell (
                .X(A[0]), .Y(B[0]), .CI(carry_in_low), .S(S[0]), .CO(carry[1]));
        end
    endgenerate

    // BITS 1 TO 7
    genvar bit_index;
    generate
        for (bit_index = 1; bit_index < 8; bit_index = bit_index + 1) begin : bits
            if (bit_index < NAB) begin : approximate
                amble_approximate #(.KIND(KIND), .DRIVE(DRIVE)) u_cell (
                    .X(A[bit_index]), .Y(B[bit_index]), .CI(carry[bit_index]),
                    .S(S[bit_index]), .CO(carry[bit_index + 1]));
            end else begin : exact
                amble_full_adder #(.DRIVE(DRIVE)) u_cell (
                    .X(A[bit_index]), .Y(B[bit_index]), .CI(carry[bit_index]),
                    .S(S[bit_index]), .CO(carry[bit_index + 1]));
            end
        end
    endgenerate

    assign CO = carry[8];

endmodule

// One approximate cell of the library, chosen by KIND and DRIVE.
module amble_approximate #(parameter KIND = 2, parameter DRIVE = 1) (
    input  wire X,
    input  wire Y,
    input  wire CI,
    output wire S,
    output wire CO
);

    generate
        if (KIND == 1 && DRIVE == 1) begin : inxa1_1
            amble_inxa1_1 u_cell (.X(X), .Y(Y), .CI(CI), .S(S), .CO(CO));
        end else if (KIND == 1 && DRIVE == 2) begin : inxa1_2
            amble_inxa1_2 u_cell (.X(X), .Y(Y), .CI(CI), .S(S), .CO(CO));
        end else if (KIND == 2 && DRIVE == 1) begin : inxa2_1
            amble_inxa2_1 u_cell (.X(X), .Y(Y), .CI(CI), .S(S), .CO(CO));
        end else if (KIND == 2 && DRIVE == 2) begin : inxa2_2
            amble_inxa2_2 u_cell (.X(X), .Y(Y), .CI(CI), .S(S), .CO(CO));
        end else if (KIND == 3 && DRIVE == 1) begin : inxa3_1
            amble_inxa3_1 u_cell (.X(X), .Y(Y), .CI(CI), .S(S), .CO(CO));
        end else if (KIND == 3 && DRIVE == 2) begin : inxa3_2
            amble_inxa3_2 u_cell (.X(X), .Y(Y), .CI(CI), .S(S), .CO(CO));
        end
    endgenerate

endmodule

// The exact full adder of the library at DRIVE.
module amble_full_adder #(parameter DRIVE = 1) (
    input  wire X,
    input  wire Y,
    input  wire CI,
    output wire S,
    output wire CO
);

    generate
        if (DRIVE == 1) begin : fa_1
            amble_fa_1 u_cell (.X(X), .Y(Y), .CI(CI), .S(S), .CO(CO));
        end else begin : fa_2
            amble_fa_2 u_cell (.X(X), .Y(Y), .CI(CI), .S(S), .CO(CO));
        end
    endgenerate

endmodule

// The half adder of the library at DRIVE.
module amble_half_adder #(parameter DRIVE = 1) (
    input  wire X,
    input  wire Y,
    output wire S,
    output wire CO
);

    generate
        if (DRIVE == 1) begin : ha_1
            amble_ha_1 u_cell (.X(X), .Y(Y), .S(S), .CO(CO));
        end else begin : ha_2
            amble_ha_2 u_cell (.X(X), .Y(Y), .S(S), .CO(CO));
        end
    endgenerate

endmodule
