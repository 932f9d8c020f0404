`timescale 1ns/10ps
// ----------------------------------------------------------------------------
// activity_tb.sv: routed controller converting, for switching activity
// ----------------------------------------------------------------------------
module activity_tb;

    localparam real PERIOD        = 625.0;
    localparam int  RESET_CYCLES  = 8;
    localparam real RESOLVE       = 50.0;
    localparam int  SEED          = 32'h5eed_1234;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       outp = 1'b0;
    logic       sample, comp_clk, done;
    logic [8:0] dp, dn;
    logic [9:0] data;

    sar_ctrl dut (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------ comparator
    // Decisions come from a 32-bit Galois LFSR, each one settling on outp a
    // resolve time after the comparator clock rises and held by the latch.
    logic [31:0] lfsr = SEED;
    int          decision_count = 0;
    logic [9:0]  decisions = '0;

    always @(posedge comp_clk) begin
        lfsr = {1'b0, lfsr[31:1]} ^ (lfsr[0] ? 32'h8020_0003 : 32'h0);
        decision_count++;
        if (decision_count <= 10)
            decisions[10 - decision_count] = lfsr[0];
        outp <= #(RESOLVE) lfsr[0];
    end

    always @(posedge sample)
        decision_count = 0;

    // ------------------------------------------------------------ checks
    int conversions = 0;
    int failures = 0;

    always @(posedge done) begin
        #(PERIOD / 4.0);
        if (decision_count != 10 || data !== decisions) begin
            failures++;
            $display("activity_tb: conversion %0d gave %b after %0d decisions, expected %b",
                     conversions, data, decision_count, decisions);
        end
        conversions++;
    end

    // ------------------------------------------------------------ run
    int    count;
    string vcd;

    initial begin
        if (!$value$plusargs("conversions=%d", count)) count = 64;
        if (!$value$plusargs("vcd=%s", vcd)) vcd = "activity.vcd";

        // power-up reset, released in the low half
        #((RESET_CYCLES + 0.5) * PERIOD) rst_n = 1'b1;

        // the window covers whole conversions, each opened by sample
        @(posedge sample);
        #1;
        $dumpfile(vcd);
        $dumpvars(0, dut);
        repeat (count) @(posedge sample);
        #1;
        $dumpflush;

        if (conversions != count)
            failures++;
        $display("activity_tb: %0d conversions, %0d failures", conversions, failures);
        if (failures != 0)
            $fatal(1, "activity_tb failed");
        $finish;
    end

    initial begin
        #((RESET_CYCLES + 20 + 16 * 4096) * PERIOD);
        $fatal(1, "activity_tb timed out");
    end

endmodule
