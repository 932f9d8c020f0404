`timescale 1ns/1ps
// ----------------------------------------------------------------------------
// sar_ctrl_tb.sv: self-checking testbench of the SAR controller
// ----------------------------------------------------------------------------
module sar_ctrl_tb;

    localparam real PERIOD = 625.0;
    localparam real VREF   = 1.0;
    localparam real LSB    = VREF / 512.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       outp = 1'b0;
    logic       sample, comp_clk, done;
    logic [8:0] dp, dn;
    logic [9:0] data;

    sar_ctrl dut (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------ comparator
    // Ideal array: top_p - top_n is the held input less vref/512 for each
    // unit moved to ground on the p side, plus the same for the n side.
    real vin = 0.0;
    real held = 0.0;
    int  decision_count = 0;
    bit  decisions [1:10];

    function automatic real residue();
        real moved = 0.0;
        for (int i = 0; i < 9; i++)
            moved += (real'(dp[i]) - real'(dn[i])) * (2.0 ** i);
        return held - moved * LSB;
    endfunction

    always @(negedge sample) held = vin;

    always @(posedge comp_clk) begin
        outp <= residue() > 0.0;
        decision_count++;
        if (decision_count > 10)
            $fatal(1, "more than ten decisions in one conversion at %0t", $time);
        decisions[decision_count] = residue() > 0.0;
    end

    function automatic int ideal_code(real v);
        int code = 512 + $rtoi($floor(v / LSB));
        return code < 0 ? 0 : code > 1023 ? 1023 : code;
    endfunction

    // ------------------------------------------------------------ checks
    int  failures = 0;
    int  conversions = 0;
    int  cycle = -1;
    int  edges_released = 0;
    int  codes [$];
    logic [9:0] last_data = '0;

    task automatic fail(string what);
        $display("FAIL at %0t ns, cycle %0d: %s", $time, cycle, what);
        $fatal(1, "sar_ctrl_tb failed");
    endtask

    task automatic check_outputs();
        logic [8:0] want_dp = '0;
        logic [8:0] want_dn = '0;
        if ($isunknown({sample, comp_clk, dp, dn, data, done}))
            fail("unknown output");
        if (cycle < 0) begin
            if (sample || comp_clk || dp || dn || done)
                fail($sformatf("reset state: sample %b comp_clk %b dp %b dn %b done %b",
                               sample, comp_clk, dp, dn, done));
            return;
        end
        for (int j = 1; j <= 9 && j <= cycle - 5; j++)
            if (decisions[j]) want_dp[9 - j] = 1'b1;
            else              want_dn[9 - j] = 1'b1;
        if (sample !== (cycle <= 4))
            fail($sformatf("sample is %b", sample));
        if (dp !== want_dp || dn !== want_dn)
            fail($sformatf("dp %b dn %b, expected %b %b", dp, dn, want_dp, want_dn));
        if (done !== (cycle == 15))
            fail($sformatf("done is %b", done));
        if (comp_clk)
            fail("comp_clk high in the high half");
    endtask

    // sequence model, one rising edge at a time
    always @(posedge clk) begin
        if (!rst_n) begin
            edges_released = 0;
            cycle = -1;
        end else if (++edges_released >= 3) begin
            cycle = (cycle + 1) % 16;
        end
        if (cycle == 0)
            decision_count = 0;

        #100;
        check_outputs();
        if (cycle == 15) begin
            logic [9:0] want;
            for (int j = 1; j <= 10; j++)
                want[10 - j] = decisions[j];
            if (decision_count != 10)
                fail($sformatf("%0d decisions", decision_count));
            if (data !== want)
                fail($sformatf("data %0d, decisions give %0d", data, want));
            if (data != ideal_code(held))
                fail($sformatf("data %0d for %.6f V, expected %0d", data, held, ideal_code(held)));
            codes.push_back(data);
            conversions++;
            last_data = data;
        end else if (cycle >= 0 && data !== last_data) begin
            fail("data changed outside cycle 15");
        end
    end

    always @(negedge clk) begin
        #100;
        if (rst_n && comp_clk !== (cycle >= 5 && cycle <= 14))
            fail($sformatf("comp_clk is %b in the low half", comp_clk));
    end

    // reset is asserted asynchronously
    always @(negedge rst_n) begin
        #1;
        if (sample || comp_clk || dp || dn || done)
            fail("outputs not cleared at once by rst_n");
        last_data = data;
    end

    // ------------------------------------------------------------ stimulus
    real inputs [] = '{0.3 * LSB, -0.3 * LSB, 0.9, -0.9, 0.2503, -0.6671,
                       1.0 - 0.4 * LSB, -1.0 + 0.2 * LSB, 1.2, -1.2, 255.5 * LSB, -256.5 * LSB};

    task automatic convert(real v);
        vin = v;
        @(posedge done);
        @(negedge clk);
    endtask

    initial begin
        // power-up reset of four cycles
        #(4.2 * PERIOD) rst_n = 1'b1;
        foreach (inputs[n])
            convert(inputs[n]);

        // reset in mid-conversion, released in the low half
        vin = 0.4;
        repeat (9) @(posedge clk);
        #(0.7 * PERIOD) rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #(0.6 * PERIOD) rst_n = 1'b1;
        if (conversions != inputs.size())
            fail("a conversion completed across the reset");
        convert(0.4);

        // reset in the high half during tracking, released in the high half
        vin = -0.123;
        repeat (3) @(posedge clk);
        #(0.2 * PERIOD) rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(0.1 * PERIOD) rst_n = 1'b1;
        convert(-0.123);

        repeat (2) @(posedge clk);
        if (conversions != inputs.size() + 2)
            fail($sformatf("%0d conversions checked", conversions));
        $write("sar_ctrl_tb: %0d conversions checked, codes", conversions);
        foreach (codes[n])
            $write(" %0d", codes[n]);
        $write("\n");
        $display("sar_ctrl_tb: PASS");
        $finish;
    end

    initial begin
        #(2000 * PERIOD);
        $fatal(1, "sar_ctrl_tb timed out");
    end

endmodule
