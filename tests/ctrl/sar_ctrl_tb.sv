`timescale 1ns/1ps
// ----------------------------------------------------------------------------
// sar_ctrl_tb.sv: self-checking testbench of the controller in the model
// ----------------------------------------------------------------------------
module sar_ctrl_tb;

    localparam real PERIOD       = 625.0;
    localparam real HALF         = PERIOD / 2.0;
    localparam int  SYNC_EDGES   = 3;
    localparam int  OUTPUT_BITS  = 31;
    localparam int  LISTED_FAILS = 200;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    real        vinp  = 0.5;
    real        vinn  = 0.5;
    logic [9:0] data;
    logic       done, sample, comp_clk, outp;
    logic [8:0] dp, dn;

    sar_adc_model dut (.*);

    always #(HALF) clk = ~clk;

    // ------------------------------------------------------------ failures
    int    failures        = 0;
    int    unknown_outputs = 0;
    int    cycle           = -1;
    string scenario        = "power-up";

    task automatic fail(string what);
        failures++;
        if (failures <= LISTED_FAILS)
            $display("FAIL at %.1f ns, %s, cycle %0d: %s", $realtime, scenario, cycle, what);
        else if (failures == LISTED_FAILS + 1)
            $display("FAIL: further failures are counted but not listed");
    endtask

    // ------------------------------------------------------------ input
    real lsb = 2.0 / 1024.0;
    int  next_code = 0;

    // The input is held from here to the sampling instant of the next
    // conversion, whose code must be `code`.
    task automatic set_input(real vd, int code);
        vinp      = dut.vcm_in + vd / 2.0;
        vinn      = dut.vcm_in - vd / 2.0;
        next_code = code;
    endtask

    // ------------------------------------------------------------ sequence model
    // Built from clk and rst_n alone, so a broken controller cannot stall it.
    // rst_n is released through two synchroniser stages, so the third rising
    // edge with rst_n high starts cycle 0.
    bit         known          = 0;
    int         edges_released = 0;
    int         decisions      = 0;
    int         checked        = 0;
    logic [9:0] code           = '0;
    logic [9:0] last_data      = '0;
    realtime    last_reset     = -1.0;

    // The clock is the bench's own, so its edges are known by arithmetic.
    // That avoids a race with blocks that note the time of each edge.
    function automatic bit at_clock_edge(bit rising);
        int half_periods = $rtoi($realtime / HALF + 0.5);
        if ($realtime - half_periods * HALF > 1e-6 || half_periods * HALF - $realtime > 1e-6)
            return 0;
        return rising ? half_periods % 2 == 1 && clk === 1'b1 : half_periods % 2 == 0 && clk === 1'b0;
    endfunction

    always @(negedge rst_n) begin
        known          = 1;
        cycle          = -1;
        edges_released = 0;
        last_reset     = $realtime;
        #1;
        if (rst_n === 1'b0 && {sample, comp_clk, dp, dn, done} !== '0)
            fail($sformatf("outputs not cleared at once by rst_n: sample %b comp_clk %b dp %b dn %b done %b",
                           sample, comp_clk, dp, dn, done));
    end

    always @(posedge clk) begin
        if (rst_n !== 1'b1 || !known) begin
            edges_released = 0;
            cycle          = -1;
        end else if (++edges_released >= SYNC_EDGES) begin
            cycle = (cycle + 1) % 16;
        end
        if (cycle == 5) begin
            code      = next_code;
            decisions = 0;
        end

        #100;
        note_unknown();
        if (known)
            check_high_half();
    end

    always @(negedge clk) begin
        #100;
        note_unknown();
        if (known && comp_clk !== (cycle >= 5 && cycle <= 14))
            fail($sformatf("comp_clk is %b in the low half", comp_clk));
    end

    // ------------------------------------------------------------ per-cycle checks
    task automatic check_high_half();
        logic [8:0] want_dp = '0;
        logic [8:0] want_dn = '0;
        if (cycle < 0) begin
            if ({sample, comp_clk, dp, dn, done} !== '0)
                fail($sformatf("in reset: sample %b comp_clk %b dp %b dn %b done %b",
                               sample, comp_clk, dp, dn, done));
            last_data = data;
            return;
        end

        // group i is decided at the start of cycle 14 - i, as bit i + 1 of the code
        for (int i = 0; i < 9; i++)
            if (cycle >= 6 && cycle >= 14 - i) begin
                want_dp[i] = code[i + 1];
                want_dn[i] = ~code[i + 1];
            end
        if (sample !== (cycle <= 4))
            fail($sformatf("sample is %b", sample));
        if (comp_clk !== 1'b0)
            fail($sformatf("comp_clk is %b in the high half", comp_clk));
        if (done !== (cycle == 15))
            fail($sformatf("done is %b", done));
        if (dp !== want_dp || dn !== want_dn)
            fail($sformatf("dp %b dn %b, expected %b %b for code %0d", dp, dn, want_dp, want_dn, code));

        if (cycle == 15) begin
            if (data !== code)
                fail($sformatf("data %0d, expected %0d", data, code));
            if (decisions != 10)
                fail($sformatf("%0d comparator decisions in the conversion", decisions));
            last_data = data;
            checked++;
        end else if (data !== last_data) begin
            fail($sformatf("data changed to %0d outside cycle 15", data));
        end
    endtask

    // ------------------------------------------------------------ edge checks
    task automatic on_clock_edge(string name);
        if (known && !at_clock_edge(1) && $realtime != last_reset)
            fail({name, " changed away from a rising clock edge"});
    endtask

    always @(sample) on_clock_edge("sample");
    always @(dp)     on_clock_edge("dp");
    always @(dn)     on_clock_edge("dn");
    always @(done)   on_clock_edge("done");
    always @(data)   on_clock_edge("data");

    always @(sample or comp_clk or dp or dn or done)
        if (known && rst_n === 1'b0 && $realtime != last_reset && {sample, comp_clk, dp, dn, done} !== '0)
            fail("an output rose during reset");

    // A pulse cut short by rst_n is the only comp_clk pulse that may be
    // narrower than half a period.
    realtime comp_rise = -1.0;

    always @(posedge comp_clk) begin
        if (known && !at_clock_edge(0))
            fail("comp_clk rose away from a falling clock edge");
        comp_rise = $realtime;
        decisions++;
    end

    always @(negedge comp_clk)
        if (known && comp_rise >= 0.0 && $realtime != last_reset) begin
            if (!at_clock_edge(1))
                fail("comp_clk fell away from a rising clock edge");
            else if ($realtime - comp_rise != HALF)
                fail($sformatf("comp_clk pulse of %.3f ns", $realtime - comp_rise));
        end

    // ------------------------------------------------------------ unknown outputs
    // Window 0 runs from one period after rst_n falls at power-up to its
    // release, window 1 from the release through the first conversion.
    int                     window = -1;
    bit [OUTPUT_BITS - 1:0] unknown_seen [2];

    function automatic string output_name(int index);
        if (index == 30) return "sample";
        if (index == 29) return "comp_clk";
        if (index >= 20) return $sformatf("dp[%0d]", index - 20);
        if (index >= 11) return $sformatf("dn[%0d]", index - 11);
        if (index >= 1)  return $sformatf("data[%0d]", index - 1);
        return "done";
    endfunction

    task automatic note_unknown();
        logic [OUTPUT_BITS - 1:0] bits;
        bits = {sample, comp_clk, dp, dn, data, done};
        if (window < 0)
            return;
        for (int b = 0; b < OUTPUT_BITS; b++)
            if ($isunknown(bits[b]))
                unknown_seen[window][b] = 1;
    endtask

    always @(sample or comp_clk or dp or dn or data or done) note_unknown();

    task automatic count_unknown();
        string where [2] = '{"one period after rst_n fell", "after release"};
        for (int w = 0; w < 2; w++)
            for (int b = OUTPUT_BITS - 1; b >= 0; b--)
                if (unknown_seen[w][b]) begin
                    unknown_outputs++;
                    $display("UNKNOWN %s %s", output_name(b), where[w]);
                end
    endtask

    // ------------------------------------------------------------ stimulus
    // DC inputs in LSB with their codes: centres across the range, both sides
    // of the major transitions and of the end codes, and over-range inputs.
    real case_lsb [] = '{
        -511.5, -511.1, -510.9, -510.5, -509.5, -459.5, -391.5, -384.1,
        -383.9, -311.5, -256.5, -256.1, -255.9, -255.5, -170.5, -111.5,
          -0.5,   -0.1,    0.1,    0.5,   88.5,  170.5,  255.5,  255.9,
         256.1,  256.5,  338.5,  383.9,  384.1,  460.5,  509.5,  510.5,
         510.9,  511.1,  511.5,  614.4, -614.4,  768.0, -768.0,   64.5};
    int  case_code [] = '{
             0,      0,      1,      1,      2,     52,    120,    127,
           128,    200,    255,    255,    256,    256,    341,    400,
           511,    511,    512,    512,    600,    682,    767,    767,
           768,    768,    850,    895,    896,    972,   1021,   1022,
          1022,   1023,   1023,   1023,      0,   1023,      0,    576};

    int planned = 0;

    task automatic to_cycle_15();
        do @(negedge clk); while (cycle != 15);
    endtask

    // called in the low half of cycle 15, or in reset
    task automatic convert(real vd_lsb, int want);
        set_input(vd_lsb * lsb, want);
        planned++;
        to_cycle_15();
    endtask

    // rst_n falls `assert_at` ns into cycle `at_cycle` of the next conversion
    // and rises `release_at` ns after the start of that cycle.
    task automatic reset_in_conversion(int at_cycle, real assert_at, real release_at,
                                       real vd_lsb_before, int code_before,
                                       real vd_lsb_after, int code_after);
        realtime start;
        set_input(vd_lsb_before * lsb, code_before);
        do begin
            @(posedge clk);
            #0.5;
        end while (cycle != at_cycle);
        start = $realtime - 0.5;
        if (at_cycle == 15 && assert_at > 100.0)
            planned++;

        #(start + assert_at - $realtime) rst_n = 1'b0;
        set_input(vd_lsb_after * lsb, code_after);
        #(start + release_at - $realtime) rst_n = 1'b1;
        planned++;
        to_cycle_15();
    endtask

    realtime assert_points  [6] = '{500.0, 100.0, 1.0, 320.0, 400.0, 200.0};
    int      assert_cycles  [6] = '{0, 2, 5, 9, 14, 15};
    realtime release_phases [6] = '{PERIOD - 1.0, 1.0, HALF - 1.0, HALF + 1.0, PERIOD / 4.0, 3.0 * PERIOD / 4.0};
    string   phase_names    [6] = '{"just before the rising edge", "just after the rising edge",
                                    "just before the falling edge", "just after the falling edge",
                                    "mid-high", "mid-low"};

    int resets = 0;

    initial begin
        int held, aborted, following;

        #1;
        lsb = 2.0 * dut.vref / 1024.0;
        if (dut.noise_on)
            fail("the model's noise is on; run with +noise=0");

        // power-up: every register unknown and rst_n high
        set_input(case_lsb[0] * lsb, case_code[0]);
        #(2.3 * PERIOD - 1.0) rst_n = 1'b0;
        #(PERIOD) window = 0;
        note_unknown();
        #(7.0 * PERIOD - 1.0) rst_n = 1'b1;
        window = 1;
        note_unknown();
        planned++;
        to_cycle_15();
        window = -1;

        if (case_lsb.size() != case_code.size())
            fail("the case table has unequal columns");
        scenario = "DC cases";
        for (int k = 1; k < case_lsb.size(); k++)
            convert(case_lsb[k], case_code[k]);

        // every assertion point against every release phase
        foreach (assert_cycles[a])
            foreach (release_phases[r]) begin
                held      = 1 + (a + r) % 3;
                aborted   = (7 * resets) % case_lsb.size();
                following = (7 * resets + 3) % case_lsb.size();
                scenario  = $sformatf("reset in cycle %0d at %.0f ns, released %s", assert_cycles[a],
                                     assert_points[a], phase_names[r]);
                reset_in_conversion(assert_cycles[a], assert_points[a], held * PERIOD + release_phases[r],
                                    case_lsb[aborted], case_code[aborted], case_lsb[following], case_code[following]);
                resets++;
            end

        // pulses shorter than a period, with no rising edge inside
        scenario = "short reset pulses";
        reset_in_conversion(9, 330.0, 3.0 * PERIOD / 4.0, 100.5, 612, -200.5, 311);
        reset_in_conversion(2, 20.0, PERIOD / 4.0, -300.5, 211, 300.5, 812);
        resets += 2;

        scenario = "after the resets";
        convert(-1.5, 510);
        convert(1.5, 513);

        repeat (2) @(posedge clk);
        if (checked != planned)
            fail($sformatf("%0d conversions checked, %0d planned", checked, planned));
        count_unknown();
        $display("sar_ctrl_tb: %0d conversions checked, %0d resets in mid-conversion", checked, resets);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
