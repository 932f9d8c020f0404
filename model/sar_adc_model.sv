`timescale 1ns/1ps
// ----------------------------------------------------------------------------
// sar_adc_model.sv: real-number converter model around sar_ctrl
// ----------------------------------------------------------------------------

// ------------------------------------------------------------ text fields
package sar_adc_text;

    function automatic bit is_space(byte c);
        return c == " " || c == "\t" || c == "\r" || c == "\n" || c == "\f" || c == "\v";
    endfunction

    function automatic bit is_digit(byte c);
        return c >= "0" && c <= "9";
    endfunction

    function automatic string trim(string text);
        int first = 0;
        int last  = text.len() - 1;
        while (first <= last && is_space(text[first])) first++;
        while (last >= first && is_space(text[last])) last--;
        if (first > last)
            return "";
        return text.substr(first, last);
    endfunction

    // decimal or exponent notation, nothing else in the field
    function automatic bit is_number(string text);
        int at     = 0;
        int digits = 0;
        int length = text.len();
        if (at < length && (text[at] == "+" || text[at] == "-")) at++;
        while (at < length && is_digit(text[at])) begin at++; digits++; end
        if (at < length && text[at] == ".") begin
            at++;
            while (at < length && is_digit(text[at])) begin at++; digits++; end
        end
        if (digits == 0) return 0;
        if (at < length && (text[at] == "e" || text[at] == "E")) begin
            at++;
            if (at < length && (text[at] == "+" || text[at] == "-")) at++;
            digits = 0;
            while (at < length && is_digit(text[at])) begin at++; digits++; end
            if (digits == 0) return 0;
        end
        return at == length;
    endfunction

endpackage

module sar_adc_model
    import sar_adc_text::*;
(
    input  logic       clk,
    input  logic       rst_n,
    input  real        vinp,
    input  real        vinn,
    output logic [9:0] data,
    output logic       done,
    output logic       sample,
    output logic       comp_clk,
    output logic [8:0] dp,
    output logic [8:0] dn,
    output logic       outp
);

    localparam int  GROUPS     = 9;
    localparam int  CM_POINTS  = 5;
    localparam int  KEY_COUNT  = 12 + 2 * GROUPS + 3 * CM_POINTS;
    localparam real COMP_DELAY = 20.0;        // ns, decision after the comp_clk edge

    // ------------------------------------------------------------ controller
    sar_ctrl ctrl (.clk, .rst_n, .outp, .sample, .comp_clk, .dp, .dn, .data, .done);

    // ------------------------------------------------------------ parameter file
    string keys   [KEY_COUNT];
    real   values [KEY_COUNT];
    bit    given  [KEY_COUNT];
    int    key_total = 0;

    task automatic add_key(string name);
        keys[key_total] = name;
        key_total++;
    endtask

    string cm_labels [CM_POINTS] = '{"0", "62", "125", "250", "500"};

    task automatic list_keys();
        key_total = 0;
        add_key("vref_v");
        add_key("temp_c");
        add_key("sample_gain_p");
        add_key("sample_gain_n");
        add_key("sample_offset_p_mv");
        add_key("sample_offset_n_mv");
        add_key("sample_hd2_per_v");
        add_key("sample_hd3_per_v2");
        add_key("sample_delay_ns");
        add_key("ktc_uv");
        add_key("droop_p_uv_per_us");
        add_key("droop_n_uv_per_us");
        for (int i = 0; i < GROUPS; i++) add_key($sformatf("weight_p_mv_%0d", i));
        for (int i = 0; i < GROUPS; i++) add_key($sformatf("weight_n_mv_%0d", i));
        for (int j = 0; j < CM_POINTS; j++) add_key({"comp_offset_mv_cm", cm_labels[j]});
        for (int j = 0; j < CM_POINTS; j++) add_key({"comp_preamp_uv_cm", cm_labels[j]});
        for (int j = 0; j < CM_POINTS; j++) add_key({"comp_latch_uv_cm", cm_labels[j]});
        if (key_total != KEY_COUNT)
            $fatal(1, "sar_adc_model: %0d parameter keys listed, %0d expected", key_total, KEY_COUNT);
    endtask

    function automatic int key_index(string name);
        for (int k = 0; k < KEY_COUNT; k++)
            if (keys[k] == name) return k;
        return -1;
    endfunction

    task automatic read_params(string path);
        int    fd;
        int    number = 0;
        int    equals;
        int    index;
        string line, text, name, field;
        real   value;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model parameter file %s is missing", path);
        for (int k = 0; k < KEY_COUNT; k++) given[k] = 0;

        while ($fgets(line, fd) > 0) begin
            number++;
            text = trim(line);
            if (text == "" || text[0] == "#")
                continue;
            equals = -1;
            for (int at = text.len() - 1; at >= 0; at--)
                if (text[at] == "=") equals = at;
            name  = "";
            field = "";
            if (equals > 0)
                name = trim(text.substr(0, equals - 1));
            if (equals >= 0 && equals < text.len() - 1)
                field = trim(text.substr(equals + 1, text.len() - 1));
            index = key_index(name);
            if (equals < 0 || index < 0)
                $fatal(1, "%s:%0d: cannot read '%s'", path, number, text);
            if (given[index])
                $fatal(1, "%s:%0d: %s given twice", path, number, name);
            if (!is_number(field))
                $fatal(1, "%s:%0d: %s is not a number: '%s'", path, number, name, field);
            value = field.atoreal();
            if (!(value - value == 0.0))
                $fatal(1, "%s:%0d: %s is not finite", path, number, name);
            values[index] = value;
            given[index]  = 1;
        end
        $fclose(fd);

        for (int k = 0; k < KEY_COUNT; k++)
            if (!given[k])
                $fatal(1, "%s: missing %s", path, keys[k]);
    endtask

    function automatic real param(string name);
        int index = key_index(name);
        if (index < 0)
            $fatal(1, "sar_adc_model: no parameter %s", name);
        return values[index];
    endfunction

    // ------------------------------------------------------------ parameters in volts
    real vref, vcm_in;
    real gain_p, gain_n, offset_p, offset_n;
    real hd2, hd3, ktc_rms;
    // Aperture delay: the held value is the input as it was aperture_ns
    // before the edge that opens the switch, from the tracking time constant
    // of the source, the input rppd and the switch against the array.  Real
    // ports carry values that change only when driven, so the model cannot
    // look back along its input; its run harness, which gives the input as a
    // function of time, reads aperture_ns and drives each conversion's input
    // as it was that long before the sampling instant.
    real aperture_ns;
    real droop_p, droop_n;                      // V/us
    real weight_p [GROUPS];
    real weight_n [GROUPS];
    real cm_point [CM_POINTS] = '{0.0, 0.0625, 0.125, 0.25, 0.5};
    real comp_offset [CM_POINTS];
    real comp_sigma  [CM_POINTS];

    // ------------------------------------------------------------ noise
    int seed     = 1;
    int noise_on = 1;

    function automatic real noise(real rms);
        if (!noise_on || rms == 0.0)
            return 0.0;
        return rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    initial begin
        string path;
        real   preamp, latch;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "sar_adc_model: no +params=FILE");
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("noise=%d", noise_on));
        if (noise_on != 0 && noise_on != 1)
            $fatal(1, "sar_adc_model: +noise must be 0 or 1");
        list_keys();
        read_params(path);

        vref     = param("vref_v");
        vcm_in   = 0.5 * vref;
        gain_p   = param("sample_gain_p");
        gain_n   = param("sample_gain_n");
        offset_p = param("sample_offset_p_mv") / 1e3;
        offset_n = param("sample_offset_n_mv") / 1e3;
        hd2      = param("sample_hd2_per_v");
        hd3      = param("sample_hd3_per_v2");
        aperture_ns = param("sample_delay_ns");
        ktc_rms  = param("ktc_uv") / 1e6;
        droop_p  = param("droop_p_uv_per_us") / 1e6;
        droop_n  = param("droop_n_uv_per_us") / 1e6;
        for (int i = 0; i < GROUPS; i++) begin
            weight_p[i] = param($sformatf("weight_p_mv_%0d", i)) / 1e3;
            weight_n[i] = param($sformatf("weight_n_mv_%0d", i)) / 1e3;
        end
        for (int j = 0; j < CM_POINTS; j++) begin
            preamp = param({"comp_preamp_uv_cm", cm_labels[j]}) / 1e6;
            latch  = param({"comp_latch_uv_cm", cm_labels[j]}) / 1e6;
            comp_offset[j] = param({"comp_offset_mv_cm", cm_labels[j]}) / 1e3;
            comp_sigma[j]  = $sqrt(preamp ** 2 + latch ** 2);
        end

        $display("sar_adc_model: %s, seed %0d, noise %0d", path, seed, noise_on);
        for (int k = 0; k < KEY_COUNT; k++)
            $display("sar_adc_model: %-20s = %.9g", keys[k], values[k]);
    end

    // ------------------------------------------------------------ samplers
    real     held_p     = 0.0;
    real     held_n     = 0.0;
    realtime hold_start = 0.0;

    always @(negedge sample) begin
        real vd, distortion;
        vd         = vinp - vinn;
        distortion = hd2 * vd * vd + hd3 * vd * vd * vd;
        held_p     = vcm_in + gain_p * (vinp - vcm_in) + offset_p + distortion / 2.0 + noise(ktc_rms);
        held_n     = vcm_in + gain_n * (vinn - vcm_in) + offset_n - distortion / 2.0 + noise(ktc_rms);
        hold_start = $realtime;
    end

    // ------------------------------------------------------------ arrays
    real moved_p = 0.0;
    real moved_n = 0.0;

    always @(dp) begin
        moved_p = 0.0;
        for (int i = 0; i < GROUPS; i++)
            if (dp[i]) moved_p += weight_p[i];
    end

    always @(dn) begin
        moved_n = 0.0;
        for (int i = 0; i < GROUPS; i++)
            if (dn[i]) moved_n += weight_n[i];
    end

    function automatic real top_p_at(realtime now);
        if (sample)
            return vinp;
        return held_p + droop_p * (now - hold_start) / 1e3 - moved_p;
    endfunction

    function automatic real top_n_at(realtime now);
        if (sample)
            return vinn;
        return held_n + droop_n * (now - hold_start) / 1e3 - moved_n;
    endfunction

    // ------------------------------------------------------------ comparator
    // offset and sigma linear in cm between the table points, held beyond them
    task automatic comparator_at(input real cm, output real offset, output real sigma);
        int  upper = 0;
        real fraction;
        while (upper < CM_POINTS && cm > cm_point[upper]) upper++;
        if (upper == 0) begin
            offset = comp_offset[0];
            sigma  = comp_sigma[0];
        end else if (upper == CM_POINTS) begin
            offset = comp_offset[CM_POINTS - 1];
            sigma  = comp_sigma[CM_POINTS - 1];
        end else begin
            fraction = (cm - cm_point[upper - 1]) / (cm_point[upper] - cm_point[upper - 1]);
            offset   = comp_offset[upper - 1] + fraction * (comp_offset[upper] - comp_offset[upper - 1]);
            sigma    = comp_sigma[upper - 1] + fraction * (comp_sigma[upper] - comp_sigma[upper - 1]);
        end
    endtask

    // The SR latch powers up unknown and keeps its state through the
    // comparator's reset. A clock or bottom plate that is unknown gives an
    // unknown decision.
    initial outp = 1'bx;

    always @(posedge comp_clk) begin
        real         top_p, top_n, vdiff, cm, offset, sigma;
        logic        decision;
        logic [18:0] switches;
        top_p = top_p_at($realtime);
        top_n = top_n_at($realtime);
        vdiff = top_p - top_n;
        cm    = (top_p + top_n) / 2.0;
        comparator_at(cm, offset, sigma);

        // Icarus 13 can call a concatenation of known bits unknown, so the
        // switch states are gathered in a vector before $isunknown.
        switches = {sample, dp, dn};
        if (comp_clk !== 1'b1 || $isunknown(switches))
            decision = 1'bx;
        else
            decision = vdiff - offset + noise(sigma) > 0.0;
        outp <= #(COMP_DELAY) decision;
    end

endmodule
