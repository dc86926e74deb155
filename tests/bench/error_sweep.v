// Error sums of rca8 at every KIND and NAB over all operand pairs.
`timescale 1ns/10ps
module error_sweep;

    localparam KINDS = 3;
    localparam NABS = 9;
    localparam CONFIGS = KINDS * NABS;

    reg  [7:0]             a = 8'd0;
    reg  [7:0]             b = 8'd0;
    wire [9*CONFIGS-1:0]   results;            // 9-bit result of config (KIND - 1) * NABS + NAB

    integer errors [0:CONFIGS-1];
    integer ed_sums [0:CONFIGS-1];
    real    red_sums [0:CONFIGS-1];
    integer pair;
    integer config_index;
    integer exact;
    integer approximate;
    integer distance;

    // ADDERS
    genvar kind, nab;
    generate
        for (kind = 1; kind <= KINDS; kind = kind + 1) begin : kinds
            for (nab = 0; nab < NABS; nab = nab + 1) begin : nabs
                rca8 #(.NAB(nab), .KIND(kind), .DRIVE(1)) u_adder (
                    .A(a), .B(b),
                    .S(results[9*((kind-1)*NABS+nab) +: 8]),
                    .CO(results[9*((kind-1)*NABS+nab) + 8]));
            end
        end
    endgenerate

    // SWEEP
    initial begin
        for (config_index = 0; config_index < CONFIGS; config_index = config_index + 1) begin
            errors[config_index] = 0;
            ed_sums[config_index] = 0;
            red_sums[config_index] = 0.0;
        end

        for (pair = 0; pair < 65536; pair = pair + 1) begin
            a = pair[15:8];
            b = pair[7:0];
            #4;
            exact = a + b;
            for (config_index = 0; config_index < CONFIGS; config_index = config_index + 1) begin
                approximate = results[9*config_index +: 9];
                distance = exact - approximate;
                if (distance < 0)
                    distance = -distance;
                if (distance != 0)
                    errors[config_index] = errors[config_index] + 1;
                ed_sums[config_index] = ed_sums[config_index] + distance;
                red_sums[config_index] = red_sums[config_index] + $itor(distance) / $itor(exact > 1 ? exact : 1);
            end
        end

        // REPORT
        for (config_index = 0; config_index < CONFIGS; config_index = config_index + 1)
            $display("config kind=%0d nab=%0d errors=%0d ed_sum=%0d red_sum=%.15e",
                     config_index / NABS + 1, config_index % NABS, errors[config_index],
                     ed_sums[config_index], red_sums[config_index]);
        $display("done %0d", CONFIGS);
        $finish;
    end

endmodule
