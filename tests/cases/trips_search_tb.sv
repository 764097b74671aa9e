// -----------------------------------------------------------------------------
// trips_search_tb.sv  search controller against an ideal converter
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module trips_search_tb;
    localparam real BASE = 0.60;
    localparam real STEP = 10e-6;

    logic clk = 1'b0;
    logic [7:0] q;
    logic [3:0] dout;
    logic sdo_en = 1'b0;
    logic [15:0] code;
    logic rst_n, test;
    logic [2:0] phase;

    real trips [8];
    real levels [15];
    real held;
    int  count [4];
    int  above;
    int  failures = 0;

    trips_search dut (.clk, .q, .dout, .sdo_en, .vin_code(code), .rst_n, .test, .phase);

    // CLK rises at 2.5 + 5k ns and falls at 5k ns
    initial begin
        #2.5;
        forever begin clk = 1'b1; #2.5; clk = 1'b0; #2.5; end
    end

    // comparators hold at the rise and decide before the fall; DOUT three rises later
    always @(posedge clk) begin
        held = BASE + STEP * code;
        for (int p = 0; p < 8; p++) q[p] <= held >= trips[p];
        above = 0;
        for (int k = 0; k < 15; k++) if (held >= levels[k]) above++;
        count[0] <= above;
    end
    always @(posedge clk) begin
        count[1] <= count[0];
        count[2] <= count[1];
        dout     <= count[2][3:0];
    end

    // the dump: SDO_EN high for 448 cycles some time after reset release
    initial begin
        @(posedge rst_n);
        repeat (90) @(posedge clk);
        sdo_en <= 1'b1;
        repeat (448) @(posedge clk);
        sdo_en <= 1'b0;
    end

    initial begin
        for (int p = 0; p < 8; p++) trips[p] = 0.740 + 0.045 * p + (p % 2 ? 0.0317 : -0.0283);
        trips[0] = 0.6105;
        for (int k = 0; k < 15; k++) levels[k] = 0.760 + 0.020 * k + (k % 3 - 1) * 0.0071;
        wait (phase == 3'd2);
        for (int p = 0; p < 8; p++)
            if (!(BASE + STEP * dut.lo[p] < trips[p] && trips[p] <= BASE + STEP * dut.hi[p]
                  && dut.hi[p] - dut.lo[p] <= 25)) begin
                $display("probe %0d: trip %f not within [%f, %f]", p, trips[p], BASE + STEP * dut.lo[p], BASE + STEP * dut.hi[p]);
                failures++;
            end
        wait (phase == 3'd6);
        for (int k = 0; k < 15; k++)
            if (!(BASE + STEP * dut.lo[k] < levels[k] && levels[k] <= BASE + STEP * dut.hi[k]
                  && dut.hi[k] - dut.lo[k] <= 25)) begin
                $display("level %0d: %f not within [%f, %f]", k + 1, levels[k], BASE + STEP * dut.lo[k], BASE + STEP * dut.hi[k]);
                failures++;
            end
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #10000;
        $display("failures = 1");
        $display("controller never reached DONE, phase %0d", phase);
        $finish;
    end
endmodule
