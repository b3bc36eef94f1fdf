// Logic bench: outsar_sar inside the real-number model with ideal weights, checked against sar_logic.md
`timescale 1ns/1ps
module outsar_logic_tb;

    localparam real T_CLK  = 62.5;
    localparam real T_HALF = T_CLK / 2.0;
    localparam real VREFP  = 1.1;
    localparam real VREFN  = 0.5;
    localparam real VCM    = 0.8;
    localparam real LSB    = (VREFP - VREFN) / 512.0;
    localparam int  PRINT_LIMIT = 100;

    localparam logic [9:0] DAC_RESET = 10'b10_0000_0000;

    typedef struct packed {
        logic        smp;
        logic        cmpclk;
        logic [9:0]  dp;
        logic        dpu;
        logic [9:0]  dn;
        logic        dnu;
        logic [10:0] d;
        logic        valid;
        logic [11:0] df;
    } outputs_t;

    localparam outputs_t RESET_OUTPUTS = '{smp: 1'b0, cmpclk: 1'b0, dp: ~DAC_RESET, dpu: 1'b1,
                                           dn: ~DAC_RESET, dnu: 1'b1, d: 11'd0, valid: 1'b0,
                                           df: 12'd0};

    typedef struct {
        real vd;
        bit  comp;
        bit  p;
        int  c;
        int  d;
        int  df;
        int  fixed;
    } conversion_t;

    // model and clock
    real  vinp = VCM;
    real  vinn = VCM;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic range_pin = 1'b1;
    logic cal_pin = 1'b0;
    logic smp, cmpclk, valid, busy;
    logic [10:0] d;
    logic [11:0] df;

    outsar_adc_model adc (
        .VINP(vinp), .VINN(vinn), .VREFP(VREFP), .VREFN(VREFN),
        .CLK(clk), .RST_N(rst_n), .RANGE(range_pin), .CAL(cal_pin),
        .SMP(smp), .CMPCLK(cmpclk), .D(d), .DF(df), .VALID(valid), .BUSY(busy)
    );

    always #(T_HALF) clk = !clk;

    // the DAC words are not ports of the model: take them from the logic's outputs inside it
    wire [9:0] dp  = adc.dp;
    wire [9:0] dn  = adc.dn;
    wire       dpu = adc.dpu;
    wire       dnu = adc.dnu;
    wire outputs_t outputs_now = {smp, cmpclk, dp, dpu, dn, dnu, d, valid, df};

    // failures
    int failures = 0;

    function automatic void fail(input string message);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("fail: %s", message);
        else if (failures == PRINT_LIMIT + 1)
            $display("fail: more failures follow, counted but not printed");
    endfunction

    // documented gain (+gain_q), doubled codes of each range (+doubled, +doubled_x1, comma-separated lists)
    // and x1 ends (+ends_x1, two codes), from sar_logic.md
    int  gain_q;
    real gain;
    int  doubled [$];
    int  doubled_x1 [$];
    int  ends_x1 [$];

    function automatic void read_list(input string name, output int values [$]);
        string text;
        int value = -1;
        values.delete();
        if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "bench: no +%s", name);
        for (int i = 0; i <= text.len(); i++)
            if (i < text.len() && text[i] >= "0" && text[i] <= "9")
                value = ((value < 0) ? 0 : value * 10) + int'(text[i]) - 48;
            else if (value >= 0) begin
                values.push_back(value);
                value = -1;
            end
        if (values.size() == 0) $fatal(1, "bench: +%s=%s holds no number", name, text);
    endfunction

    function automatic void read_documented();
        if (!$value$plusargs("gain_q=%d", gain_q)) $fatal(1, "bench: no +gain_q");
        gain = gain_q / 32768.0;
        read_list("doubled", doubled);
        read_list("doubled_x1", doubled_x1);
        read_list("ends_x1", ends_x1);
        if (gain_q < 16384 || gain_q > 32768 || ends_x1.size() != 2)
            $fatal(1, "bench: +gain_q=%0d and %0d x1 ends cannot be right", gain_q, ends_x1.size());
    endfunction

    // reference: the held input's raw bin, then the output code
    real alpha;

    function automatic int floor_div(input longint a, input longint b);
        return int'((a >= 0) ? a / b : -((-a + b - 1) / b));
    endfunction

    function automatic int scaled(input int m);
        return 768 + floor_div(longint'(m) * gain_q + 16384, 32768);
    endfunction

    function automatic int scaled_fine(input int m);
        return 1536 + floor_div(longint'(2 * m) * gain_q + 16384, 32768);
    endfunction

    // the middle of raw bin c in LSB / alpha: whole in both ranges
    function automatic int middle_of(input int c, input bit comp, input bit p);
        return !comp ? c - 511 : p ? c - 231 : c - 792;
    endfunction

    function automatic int output_code(input int c, input bit comp, input bit p);
        int y;
        if (comp && c == 0 && !p) return 0;
        if (comp && c == 1023 && p) return 1535;
        y = scaled(middle_of(c, comp, p));
        return (y < 0) ? 0 : (y > 1535) ? 1535 : y;
    endfunction

    function automatic int fine_code(input int c, input bit comp, input bit p);
        int y;
        if (comp && c == 0 && !p) return 0;
        if (comp && c == 1023 && p) return 3070;
        y = scaled_fine(middle_of(c, comp, p));
        return (y < 0) ? 0 : (y > 3070) ? 3070 : y;
    endfunction

    // The shift that the pre-set takes off the held input: the P side's unit in x1, the MSB half and more
    // in x1.5
    function automatic real shift_of(input bit comp, input bit p);
        return !comp ? 0.5 : p ? 280.5 : -280.5;
    endfunction

    // Code c holds x - shift in (c - 512, c - 511], with x in LSB / alpha. The upper end is closed because the
    // comparator gives 0 on a tie.
    function automatic conversion_t reference(input real vd, input bit comp);
        conversion_t r;
        real x;
        longint raw;
        r.vd    = vd;
        r.comp  = comp;
        r.p     = comp && (vd > 0.0);
        x       = vd / (alpha * LSB);
        raw     = longint'($ceil(x - shift_of(comp, r.p))) + 511;
        r.c     = (raw < 0) ? 0 : (raw > 1023) ? 1023 : int'(raw);
        r.d     = output_code(r.c, comp, r.p);
        r.df    = fine_code(r.c, comp, r.p);
        r.fixed = -1;
        return r;
    endfunction

    // raw bins of each range, less the two open ends
    function automatic int lowest_bin(input bit comp);
        return comp ? -792 : -511;
    endfunction

    function automatic int highest_bin(input bit comp);
        return comp ? 792 : 512;
    endfunction

    // first raw bin m of output code n
    function automatic int first_bin(input int n, input bit comp = 1'b1);
        for (int m = lowest_bin(comp); m <= highest_bin(comp); m++)
            if (scaled(m) == n) return m;
        return 1000;
    endfunction

    function automatic int bins_of(input int n, input bit comp = 1'b1);
        int count = 0;
        for (int m = lowest_bin(comp) + 1; m <= highest_bin(comp) - 1; m++)
            if (scaled(m) == n) count++;
        return count;
    endfunction

    // sequence state: conversions of the current segment (since the last reset release)
    conversion_t conversions [$];
    int  pulses [int];
    int  covered [2][2][10][2];
    bit  in_reset = 1'b1;
    real reset_time = 0.0;
    real start0 = 0.0;
    int  checked = 0;

    // conversion n, cycle k and half at time t; n = -1 in reset and before the first conversion
    function automatic void position(input real t, output int n, output int k, output bit high);
        int cycles;
        n = -1;
        k = 0;
        high = 1'b0;
        if (in_reset || t < start0) return;
        cycles = int'($floor((t - start0) / T_CLK));
        n      = cycles / 16;
        k      = cycles % 16;
        high   = (t - start0 - cycles * T_CLK) < T_HALF;
    endfunction

    function automatic string where(input real t);
        int n, k;
        bit high;
        string range_text, half_text;
        position(t, n, k, high);
        if (in_reset) return $sformatf("alpha %.6f, %.3f ns, in reset", alpha, t);
        if (n < 0) return $sformatf("alpha %.6f, %.3f ns, before the first conversion", alpha, t);
        if (n >= conversions.size()) return $sformatf("alpha %.6f, %.3f ns, conversion %0d", alpha, t, n);
        range_text = "x1";
        if (conversions[n].comp) range_text = "x1.5";
        half_text = "low";
        if (high) half_text = "high";
        return $sformatf("alpha %.6f, conversion %0d (vd %.6f V, %s), cycle %0d %s", alpha, n,
                         conversions[n].vd, range_text, k, half_text);
    endfunction

    // bottom-plate words after the falling edge of cycle k, by the cycle table
    function automatic void dac_after(input int n, input int k, output logic [9:0] bp, output logic [9:0] bn,
                                      output logic bpu, output logic bnu);
        logic [9:0] c;
        bp  = DAC_RESET;
        bn  = DAC_RESET;
        bpu = 1'b0;
        bnu = 1'b0;
        if (n < 0 || k < 0) return;
        c = 10'(conversions[n].c);
        if (k == 3 && !conversions[n].comp)
            bpu = 1'b1;
        else if (k == 3) begin
            if (conversions[n].p) begin bp[8] = 1'b1; bp[4:3] = 2'b11; bpu = 1'b1; bn[9] = 1'b0; end
            else                  begin bp[9] = 1'b0; bn[8] = 1'b1; bn[4:3] = 2'b11; bnu = 1'b1; end
        end else if (k >= 5 && k <= 14) begin
            if (c[9]) begin bp[9:8] = 2'b00; bn[9:8] = 2'b11; end
            else      begin bp[9:8] = 2'b11; bn[9:8] = 2'b00; end
            for (int j = 6; j <= k && j <= 13; j++)
                if (c[14 - j]) bn[13 - j] = 1'b1;
                else           bp[13 - j] = 1'b1;
        end
    endfunction

    function automatic outputs_t expected_at(input real t);
        outputs_t e = RESET_OUTPUTS;
        int n, k, last;
        bit high;
        logic [9:0] bp, bn;
        logic bpu, bnu;
        position(t, n, k, high);
        if (n < 0) return e;
        if (n >= conversions.size()) begin
            fail($sformatf("%s: the bench has no record of this conversion", where(t)));
            return e;
        end
        e.smp    = (k <= 3);
        e.cmpclk = high && ((k == 3 && conversions[n].comp) || (k >= 5 && k <= 14));
        e.valid  = (k == 15) && (n >= 1);
        last     = (k == 15) ? n : n - 1;
        e.d      = (last >= 1) ? 11'(conversions[last].d) : 11'd0;
        e.df     = (last >= 1) ? 12'(conversions[last].df) : 12'd0;
        dac_after(n, high ? k - 1 : k, bp, bn, bpu, bnu);
        e.dp  = ~bp;
        e.dn  = ~bn;
        e.dpu = ~bpu;
        e.dnu = ~bnu;
        return e;
    endfunction

    function automatic void compare(input string context_text, input outputs_t seen, input outputs_t want);
        if (seen.smp !== want.smp)
            fail($sformatf("%s: SMP %b, expected %b", context_text, seen.smp, want.smp));
        if (seen.cmpclk !== want.cmpclk)
            fail($sformatf("%s: CMPCLK %b, expected %b", context_text, seen.cmpclk, want.cmpclk));
        if (seen.valid !== want.valid)
            fail($sformatf("%s: VALID %b, expected %b", context_text, seen.valid, want.valid));
        if (seen.d !== want.d)
            fail($sformatf("%s: D %0d, expected %0d", context_text, seen.d, want.d));
        if (seen.df !== want.df)
            fail($sformatf("%s: DF %0d, expected %0d", context_text, seen.df, want.df));
        if ({seen.dp, seen.dpu, seen.dn, seen.dnu} !== {want.dp, want.dpu, want.dn, want.dnu})
            fail($sformatf("%s: DP %b DPU %b DN %b DNU %b, expected %b %b %b %b", context_text,
                           seen.dp, seen.dpu, seen.dn, seen.dnu, want.dp, want.dpu, want.dn, want.dnu));
    endfunction

    // end of a conversion: decisions, polarity, fixed codes, CMPCLK pulses
    function automatic void check_conversion(input int n, input bit high);
        conversion_t r = conversions[n];
        string text = where($realtime);
        if (high) begin
            if (int'(adc.sar.copy_c) != r.c)
                fail($sformatf("%s: decisions %b, expected %b", text, adc.sar.copy_c, 10'(r.c)));
            if (adc.sar.head_p != r.p)
                fail($sformatf("%s: polarity %b, expected %b", text, adc.sar.head_p, r.p));
            for (int i = 0; i < 10; i++)
                covered[r.comp][r.p][i][(r.c >> i) & 1]++;
            if (n >= 1 && r.fixed >= 0 && d != 11'(r.fixed))
                fail($sformatf("%s: D %0d, the input must give %0d", text, d, r.fixed));
            checked++;
        end else if ((pulses.exists(n) ? pulses[n] : 0) != (r.comp ? 11 : 10))
            fail($sformatf("%s: %0d CMPCLK pulses, expected %0d", text, pulses.exists(n) ? pulses[n] : 0,
                           r.comp ? 11 : 10));
    endfunction

    // samples in each half cycle
    task automatic sample();
        int n, k;
        bit high;
        compare(where($realtime), outputs_now, expected_at($realtime));
        position($realtime, n, k, high);
        if (n >= 0 && n < conversions.size() && k == 15) check_conversion(n, high);
    endtask

    always @(posedge clk) begin
        #20;
        sample();
    end

    always @(negedge clk) begin
        #20;
        sample();
    end

    // CMPCLK pulses a conversion
    always @(posedge cmpclk) begin
        int n, k;
        bit high;
        position($realtime, n, k, high);
        if (n < 0) fail($sformatf("%s: CMPCLK pulse outside a conversion", where($realtime)));
        else pulses[n] = pulses.exists(n) ? pulses[n] + 1 : 1;
    end

    // Outputs change only at the edges of the cycle table or when reset is asserted: SMP, D and VALID at a
    // rising edge, the DAC at a falling edge, CMPCLK at either.
    outputs_t last_outputs = RESET_OUTPUTS;

    function automatic bit on_grid(input real t, input real phase);
        real cycles = (t - phase) / T_CLK;
        return cycles >= 0.0 && (cycles - $floor(cycles + 0.5) < 1e-9) && ($floor(cycles + 0.5) - cycles < 1e-9);
    endfunction

    always @(outputs_now) begin
        real t;
        outputs_t changed;
        t = $realtime;
        changed = outputs_now ^ last_outputs;
        if (changed != '0 && t > 0.0 && t != reset_time) begin
            if ((changed.smp || changed.valid || changed.d != '0 || changed.df != '0) && !on_grid(t, T_HALF))
                fail($sformatf("%s: SMP, D, DF or VALID changed away from a rising CLK edge", where(t)));
            if (changed.cmpclk && !on_grid(t, T_HALF) && !on_grid(t, 0.0))
                fail($sformatf("%s: CMPCLK changed away from a CLK edge", where(t)));
            if ((changed.dp != '0 || changed.dpu || changed.dn != '0 || changed.dnu) && !on_grid(t, 0.0))
                fail($sformatf("%s: DAC word changed away from a falling CLK edge", where(t)));
        end
        last_outputs = outputs_now;
    end

    // stimulus
    task automatic wait_until(input real t);
        if (t < $realtime) $fatal(1, "bench: %.3f ns is already past at %.3f ns", t, $realtime);
        /* verilator lint_off ZERODLY */
        if (t > $realtime) #(t - $realtime);
        /* verilator lint_on ZERODLY */
    endtask

    task automatic assert_reset(input string why);
        reset_time = $realtime;
        in_reset   = 1'b1;
        rst_n      = 1'b0;
        #0.01;
        compare($sformatf("alpha %.6f, %.3f ns, at once after reset %s", alpha, $realtime, why), outputs_now,
                RESET_OUTPUTS);
    endtask

    task automatic release_reset();
        repeat (3) @(posedge clk);
        @(negedge clk);
        #10;
        conversions.delete();
        pulses.delete();
        start0   = $realtime - 10.0 + T_HALF + 2.0 * T_CLK;
        in_reset = 1'b0;
        rst_n    = 1'b1;
    endtask

    // Inputs and RANGE for conversion n are set in cycle 15 of conversion n - 1, before the rising edge
    // that latches RANGE.
    task automatic convert(input real vd, input bit comp, input int fixed = -1);
        conversion_t r;
        wait_until(start0 + (16 * conversions.size() - 1) * T_CLK + 10.0);
        vinp    = VCM + vd / 2.0;
        vinn    = VCM - vd / 2.0;
        range_pin = comp;
        r       = reference(vd, comp);
        r.fixed = fixed;
        if (distance_to_threshold(vd, comp) < 1e-9)
            fail($sformatf("bench: %.9f V sits on a threshold, where the reference cannot decide", vd));
        conversions.push_back(r);
    endtask

    // RANGE flips in cycle k of this conversion: only the next conversion may follow it
    task automatic convert_flipped(input real vd, input bit comp, input int k);
        convert(vd, comp);
        wait_until(start0 + (16 * (conversions.size() - 1) + k) * T_CLK + 10.0);
        range_pin = !comp;
    endtask

    task automatic convert_read(input real vd, input bit comp, output int code, output int fine);
        convert(vd, comp);
        wait_until(start0 + (16 * conversions.size() - 1) * T_CLK + 5.0);
        code = int'(d);
        fine = int'(df);
    endtask

    task automatic reset_during(input int k, input bit high, input string why);
        wait_until(start0 + (16 * (conversions.size() - 1) + k) * T_CLK + (high ? 10.0 : T_HALF + 10.0));
        compare($sformatf("%s, just before reset", where($realtime)), outputs_now, expected_at($realtime));
        assert_reset(why);
    endtask

    task automatic finish_segment();
        wait_until(start0 + (16 * conversions.size() - 1) * T_CLK + 60.0);
    endtask

    function automatic real magnitude(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    function automatic real input_of(input real x);
        return x * alpha * LSB;
    endfunction

    // distance from the nearest threshold, in LSB / alpha
    function automatic real distance_to_threshold(input real vd, input bit comp);
        real x = vd / (alpha * LSB) - shift_of(comp, comp && vd > 0.0);
        return magnitude(x - $floor(x + 0.5));
    endfunction

    // inputs near a threshold move by 0.01 LSB so that the reference is not decided by rounding
    function automatic real clear_of_thresholds(input real vd, input bit comp);
        if (distance_to_threshold(vd, comp) < 1e-3) return vd + input_of(0.01);
        return vd;
    endfunction

    // The input where the output steps from code - 1 to code, by bisection, in LSB / alpha. The step sits at
    // 0.6 of the first bracket, so that no midpoint lands on it and the reference stays decided.
    function automatic string range_name(input bit comp);
        return comp ? "x1.5" : "x1";
    endfunction

    task automatic find_edge(input int code, input bit comp, output real x_edge);
        real low, high, middle;
        int  got_low, got_high, got, fine;
        low  = first_bin(code, comp) - 0.5 - 0.3;
        high = first_bin(code, comp) - 0.5 + 0.2;
        convert_read(input_of(low), comp, got_low, fine);
        convert_read(input_of(high), comp, got_high, fine);
        if (got_low >= code || got_high < code) begin
            fail($sformatf("alpha %.6f, %s: no step into code %0d between %.3f and %.3f LSB (codes %0d, %0d)",
                           alpha, range_name(comp), code, low * alpha, high * alpha, got_low, got_high));
            x_edge = 0.0;
            return;
        end
        repeat (26) begin
            middle = (low + high) / 2.0;
            convert_read(input_of(middle), comp, got, fine);
            if (got >= code) high = middle;
            else             low = middle;
        end
        x_edge = (low + high) / 2.0;
        if (magnitude(x_edge - (first_bin(code, comp) - 0.5)) > 1e-4)
            fail($sformatf("alpha %.6f, %s: code %0d starts at %.6f LSB, expected %.6f", alpha, range_name(comp),
                           code, x_edge * alpha, (first_bin(code, comp) - 0.5) * alpha));
    endtask

    // A code and its neighbours: widths from the model's own steps, in raw bins (2 for a doubled code)
    task automatic check_widths(input int code, input bit comp, input int raw_bins);
        real edges [4];
        real width;
        if (code < 2 || code > 1533) begin
            fail($sformatf("sar_logic.md lists no doubled code on one side of mid-scale"));
            return;
        end
        if (bins_of(code, comp) != raw_bins || bins_of(code - 1, comp) != 1 || bins_of(code + 1, comp) != 1)
            fail($sformatf("reference, %s: codes %0d, %0d, %0d hold %0d, %0d, %0d raw bins, not 1, %0d, 1",
                           range_name(comp), code - 1, code, code + 1, bins_of(code - 1, comp),
                           bins_of(code, comp), bins_of(code + 1, comp), raw_bins));
        for (int i = 0; i < 4; i++)
            find_edge(code - 1 + i, comp, edges[i]);
        for (int i = 0; i < 3; i++) begin
            width = (edges[i + 1] - edges[i]) * alpha;
            $display("alpha %.6f, %s: code %0d is %.6f LSB wide", alpha, range_name(comp), code - 1 + i, width);
            if (magnitude(width - (i == 1 ? raw_bins : 1.0) * alpha) > 1e-3)
                fail($sformatf("alpha %.6f, %s: code %0d is %.6f LSB wide, expected %.6f", alpha,
                               range_name(comp), code - 1 + i, width, (i == 1 ? raw_bins : 1.0) * alpha));
        end
    endtask

    function automatic string list_text(input int values [$]);
        string text = "";
        foreach (values[i])
            text = {text, (i == 0) ? "" : " ", $sformatf("%0d", values[i])};
        return text;
    endfunction

    // The doubled codes and x1 ends that sar_logic.md lists, against the rule. Between the ends every code
    // holds one or two raw bins.
    task automatic check_doc_pattern(input bit comp);
        int found [$];
        int low, high;
        low  = comp ? 0 : output_code(0, 1'b0, 1'b0);
        high = comp ? 1535 : output_code(1023, 1'b0, 1'b0);
        if (!comp && (low != ends_x1[0] || high != ends_x1[1]))
            fail($sformatf("reference: the x1 ends for GAIN_Q %0d are %0d and %0d, sar_logic.md gives %0d and %0d",
                           gain_q, low, high, ends_x1[0], ends_x1[1]));
        for (int n = low + 1; n <= high - 1; n++) begin
            if (bins_of(n, comp) == 0) fail($sformatf("reference, %s: code %0d is missing", range_name(comp), n));
            if (bins_of(n, comp) > 2)
                fail($sformatf("reference, %s: code %0d holds %0d raw bins", range_name(comp), n, bins_of(n, comp)));
            if (bins_of(n, comp) == 2) found.push_back(n);
        end
        if (comp && found != doubled)
            fail($sformatf("reference: the doubled codes for GAIN_Q %0d are %s, sar_logic.md lists %s", gain_q,
                           list_text(found), list_text(doubled)));
        if (!comp && found != doubled_x1)
            fail($sformatf("reference: the x1 doubled codes for GAIN_Q %0d are %s, sar_logic.md lists %s", gain_q,
                           list_text(found), list_text(doubled_x1)));
    endtask

    // the listed doubled codes on either side of mid-scale
    function automatic int nearest_doubled(input bit above, input int codes [$]);
        int best = -1;
        foreach (codes[i])
            if (above ? (codes[i] > 768 && (best < 0 || codes[i] < best))
                      : (codes[i] < 768 && codes[i] > best))
                best = codes[i];
        return best;
    endfunction

    // A slow ramp from low to high in steps of step (LSB / alpha): DF against the raw bin middles, to a
    // quarter LSB of G m unless clipped, and never falling
    task automatic ramp_fine(input real low, input real high, input real step, input bit comp);
        int  code, fine, last_fine, middle, steps;
        real x, value;
        conversion_t r;
        last_fine = -1;
        steps = int'($floor((high - low) / step + 0.5));
        for (int i = 0; i <= steps; i++) begin
            x = low + i * step;
            r = reference(clear_of_thresholds(input_of(x), comp), comp);
            convert_read(r.vd, comp, code, fine);
            middle = middle_of(r.c, comp, r.p);
            value  = 1536.0 + 2.0 * gain * middle;
            if (fine < last_fine)
                fail($sformatf("alpha %.6f, %s: DF falls from %0d to %0d at %.3f LSB", alpha, range_name(comp),
                               last_fine, fine, x * alpha));
            if (fine == 0 && value > 0.5 || fine == 3070 && value < 3069.5 ||
                fine > 0 && fine < 3070 && magnitude(fine - value) > 0.5 + 1e-9)
                fail($sformatf("alpha %.6f, %s: DF %0d at %.3f LSB, raw bin middle %0d scales to %.3f",
                               alpha, range_name(comp), fine, x * alpha, middle, value));
            last_fine = fine;
        end
    endtask

    // fixed-seed draws for the mixed section
    int unsigned draw_state = 32'd20240611;

    function automatic real draw();
        draw_state = draw_state * 32'd1664525 + 32'd1013904223;
        return real'(draw_state) / 4294967296.0;
    endfunction

    task automatic run_pass(input real pass_alpha);
        int  decision_codes [4] = '{341, 511, 512, 682};
        real beyond_full [3] = '{0.95, 1.0, 1.5};
        real beyond_x1 [3] = '{0.601, 0.65, 1.0};
        int  flip_cycles [6] = '{0, 2, 3, 4, 8, 14};
        real x;
        int  start;
        bit  comp;
        conversion_t below, above;

        alpha = pass_alpha;
        adc.set_ideal(alpha);
        for (int a = 0; a < 2; a++)
            for (int b = 0; b < 2; b++)
                for (int i = 0; i < 10; i++)
                    for (int v = 0; v < 2; v++)
                        covered[a][b][i][v] = 0;
        start = checked;
        release_reset();

        // first conversion after reset
        convert(input_of(100.0), 1'b1);

        // every decision both ways on both polarities: c = 341, 511, 512, 682 at the middle of their bins
        foreach (decision_codes[i]) begin
            convert(input_of(decision_codes[i] - 231), 1'b1);
            convert(input_of(decision_codes[i] - 792), 1'b1);
        end

        // every raw bin in x1.5, and beyond the range
        for (int m = -800; m <= 800; m++)
            convert(input_of(m), 1'b1);

        // near zero: both polarities, then each code boundary from 760 to 776
        convert(input_of(1e-4), 1'b1, 768);
        convert(input_of(-1e-4), 1'b1, 768);
        for (int n = 760; n <= 777; n++) begin
            x = first_bin(n) - 0.5;
            below = reference(input_of(x - 0.02), 1'b1);
            above = reference(input_of(x + 0.02), 1'b1);
            if (below.d != n - 1 || above.d != n)
                fail($sformatf("reference: the step into code %0d is not at %.3f LSB / alpha", n, x));
            convert(input_of(x - 0.02), 1'b1);
            convert(input_of(x + 0.02), 1'b1);
        end

        // doubled codes nearest mid-scale in both ranges, and 768 one raw bin wide in x1
        check_widths(nearest_doubled(1'b0, doubled), 1'b1, 2);
        check_widths(nearest_doubled(1'b1, doubled), 1'b1, 2);
        check_widths(nearest_doubled(1'b0, doubled_x1), 1'b0, 2);
        check_widths(nearest_doubled(1'b1, doubled_x1), 1'b0, 2);
        check_widths(768, 1'b0, 1);

        // saturation in x1.5
        if (alpha <= gain) begin
            convert(0.901, 1'b1, 1535);
            convert(-0.901, 1'b1, 0);
        end
        foreach (beyond_full[i]) begin
            convert(beyond_full[i], 1'b1, 1535);
            convert(-beyond_full[i], 1'b1, 0);
        end

        // x1: every raw code, and the ends beyond +-0.6 V
        for (int c = 0; c <= 1023; c++)
            convert(input_of(c - 511), 1'b0);
        foreach (beyond_x1[i]) begin
            convert(beyond_x1[i], 1'b0, ends_x1[1]);
            convert(-beyond_x1[i], 1'b0, ends_x1[0]);
        end

        // DF on a slow ramp around mid-scale in both ranges, and through both clips and both x1 ends
        ramp_fine(-40.05, 40.05, 0.1, 1'b1);
        ramp_fine(-40.05, 40.05, 0.1, 1'b0);
        ramp_fine(-800.05, -760.05, 0.1, 1'b1);
        ramp_fine(760.05, 800.05, 0.1, 1'b1);
        ramp_fine(-530.05, -490.05, 0.1, 1'b0);
        ramp_fine(490.05, 530.05, 0.1, 1'b0);

        // range switched from conversion to conversion
        repeat (200) begin
            comp = draw() < 0.5;
            convert(clear_of_thresholds(2.2 * draw() - 1.1, comp), comp);
        end

        // RANGE changed in mid-conversion
        foreach (flip_cycles[i]) begin
            convert_flipped(input_of(-120.25), 1'b1, flip_cycles[i]);
            convert_flipped(input_of(80.0), 1'b0, flip_cycles[i]);
            convert_flipped(input_of(300.25), 1'b1, flip_cycles[i]);
        end

        // reset while CMPCLK is high, then while SMP is high, then while VALID is high
        convert(input_of(-300.0), 1'b1);
        reset_during(8, 1'b1, "with CMPCLK high");
        release_reset();
        convert(input_of(200.0), 1'b1);
        convert(input_of(-200.0), 1'b1);
        convert(input_of(-400.0), 1'b0);
        reset_during(2, 1'b0, "with SMP high");
        release_reset();
        convert(input_of(50.0), 1'b0);
        convert(input_of(-50.0), 1'b1);
        convert(input_of(600.0), 1'b1);
        reset_during(15, 1'b1, "with VALID high");
        release_reset();
        convert(input_of(-700.0), 1'b1);
        convert(input_of(700.0), 1'b1);
        convert(input_of(-5.0), 1'b0);
        convert(input_of(5.0), 1'b1);
        finish_segment();

        // every decision both ways on both polarities, and in x1 (polarity 0 there)
        for (int a = 0; a < 2; a++)
            for (int b = 0; b <= a; b++)
                for (int i = 0; i < 10; i++)
                    for (int v = 0; v < 2; v++)
                        if (covered[a][b][i][v] == 0)
                            fail($sformatf("alpha %.6f: decision %0d never gave %0d (%s, polarity %0d)",
                                           alpha, 10 - i, v, range_name(1'(a)), b));
        $display("alpha %.6f: %0d conversions checked", alpha, checked - start);
    endtask

    initial begin
        // RST_N low from time 0: outputs before any CLK edge
        #1;
        compare("1.000 ns, RST_N low from time 0, before any CLK edge", outputs_now, RESET_OUTPUTS);

        read_documented();
        if (adc.sar.GAIN_Q != gain_q)
            fail($sformatf("rtl/outsar_sar.sv has GAIN_Q %0d, sar_logic.md %0d", adc.sar.GAIN_Q, gain_q));
        check_doc_pattern(1'b1);
        check_doc_pattern(1'b0);
        run_pass(gain);
        assert_reset("between passes");
        run_pass(1.0);
        assert_reset("at the end");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
