`timescale 1ns/1ps
// ----------------------------------------------------------------------------
// sar_adc_run.sv: conversion runs of the converter model
// ----------------------------------------------------------------------------
module sar_adc_run;
    import sar_adc_text::*;

    localparam real PERIOD       = 625.0;
    localparam int  CYCLES       = 16;
    localparam real CONVERSION   = CYCLES * PERIOD;
    localparam int  RESET_CYCLES = 8;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    real        vinp  = 0.0;
    real        vinn  = 0.0;
    logic [9:0] data;
    logic       done, sample, comp_clk, outp;
    logic [8:0] dp, dn;

    sar_adc_model dut (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------ plusargs
    typedef enum {FROM_FILE, SINE, RAMP} mode_t;

    mode_t mode;
    real   inputs [$];
    real   amplitude, frequency, ramp_from, ramp_to;
    int    count = 0;
    int    out_fd;

    function automatic real number_plusarg(string name);
        string text;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "sar_adc_run: +%s is missing", name);
        if (!is_number(text))
            $fatal(1, "sar_adc_run: +%s=%s is not a number", name, text);
        return text.atoreal();
    endfunction

    task automatic read_inputs(string path);
        int    fd, number, hash;
        string line, text;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "sar_adc_run: input file %s is missing", path);
        number = 0;
        while ($fgets(line, fd) > 0) begin
            number++;
            hash = -1;
            for (int at = line.len() - 1; at >= 0; at--)
                if (line[at] == "#") hash = at;
            if (hash == 0)
                line = "";
            else if (hash > 0)
                line = line.substr(0, hash - 1);
            text = trim(line);
            if (text == "")
                continue;
            if (!is_number(text))
                $fatal(1, "%s:%0d: cannot read '%s'", path, number, text);
            inputs.push_back(text.atoreal());
        end
        $fclose(fd);
        if (inputs.size() == 0)
            $fatal(1, "%s: no inputs", path);
    endtask

    task automatic read_plusargs();
        string path;
        int    modes = 0;
        if ($value$plusargs("inputs=%s", path)) begin
            read_inputs(path);
            mode  = FROM_FILE;
            count = inputs.size();
            modes++;
        end
        if ($test$plusargs("sine_amplitude=")) begin
            mode      = SINE;
            amplitude = number_plusarg("sine_amplitude");
            frequency = number_plusarg("sine_hz");
            count     = $rtoi(number_plusarg("count"));
            modes++;
        end
        if ($test$plusargs("ramp_from=")) begin
            mode      = RAMP;
            ramp_from = number_plusarg("ramp_from");
            ramp_to   = number_plusarg("ramp_to");
            count     = $rtoi(number_plusarg("count"));
            modes++;
        end
        if (modes != 1)
            $fatal(1, "sar_adc_run: give exactly one of +inputs, +sine_amplitude and +ramp_from");
        if (count < 1)
            $fatal(1, "sar_adc_run: +count must be at least 1");
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "sar_adc_run: +out=FILE is missing");
        out_fd = $fopen(path, "w");
        if (out_fd == 0)
            $fatal(1, "sar_adc_run: cannot write %s", path);
    endtask

    // ------------------------------------------------------------ input
    realtime first_sample = -1.0;
    int      written      = 0;

    always @(negedge sample)
        if (rst_n === 1'b1 && first_sample < 0.0)
            first_sample = $realtime;

    // Sine and ramp are evaluated at the next rising edge, which is the
    // sampling instant whenever it starts cycle 5, less the model's aperture
    // delay (dut.aperture_ns), so that each conversion holds the input as the
    // transistors' sampler does.
    function automatic real differential(realtime at);
        real since, vd;
        since = ((first_sample < 0.0 ? 0.0 : at - first_sample) - dut.aperture_ns) * 1e-9;
        if (mode == FROM_FILE)
            vd = inputs[written < count ? written : count - 1];
        else if (mode == SINE)
            vd = amplitude * $sin(2.0 * 3.14159265358979 * frequency * since);
        else if (count < 2)
            vd = ramp_from;
        else
            vd = ramp_from + (ramp_to - ramp_from) * since / ((count - 1) * CONVERSION * 1e-9);
        return vd;
    endfunction

    task automatic apply(real vd);
        vinp = dut.vcm_in + vd / 2.0;
        vinn = dut.vcm_in - vd / 2.0;
    endtask

    // ------------------------------------------------------------ codes
    always @(negedge clk) begin
        if (rst_n === 1'b1 && $isunknown(done))
            $fatal(1, "sar_adc_run: done is unknown at %0t", $time);
        if (done === 1'b1) begin
            if ($isunknown(data))
                $fatal(1, "sar_adc_run: data %b has unknown bits at %0t", data, $time);
            $fdisplay(out_fd, "%0d", data);
            written++;
            if (written == count) begin
                $fclose(out_fd);
                $finish;
            end
        end
        apply(differential($realtime + PERIOD / 2.0));
    end

    // ------------------------------------------------------------ run
    int edges = 0;

    always @(posedge clk) begin
        edges++;
        if (edges > RESET_CYCLES + (count + 2) * CYCLES)
            $fatal(1, "sar_adc_run: %0d of %0d conversions after %0d cycles", written, count, edges);
    end

    initial begin
        read_plusargs();
        repeat (RESET_CYCLES) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
    end

endmodule
