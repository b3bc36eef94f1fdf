// Logic bench: outsar_sar inside the real-number model, checked against sar_logic.md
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
        logic        dpq;
        logic [9:0]  dn;
        logic        dnu;
        logic [10:0] d;
        logic        valid;
        logic [11:0] df;
        logic        busy;
    } outputs_t;

    localparam outputs_t RESET_OUTPUTS = '{smp: 1'b0, cmpclk: 1'b0, dp: ~DAC_RESET, dpu: 1'b1, dpq: 1'b1,
                                           dn: ~DAC_RESET, dnu: 1'b1, d: 11'd0, valid: 1'b0,
                                           df: 12'd0, busy: 1'b0};

    typedef struct {
        real vd;
        bit  comp;
        bit  p;
        int  c;
        int  d;
        int  df;
        int  fixed;
        int  shown_d;
        int  shown_df;
        int  words [6];
        bit  cal;
        int  step;
        bit  is_reference;
        int  pair;
        logic [9:0] a_p, a_n, b_p, b_n;
        bit  a_unit, a_quarter;
        int  c7;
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
    wire       dpq = adc.dpq;
    wire outputs_t outputs_now = {smp, cmpclk, dp, dpu, dpq, dn, dnu, d, valid, df, busy};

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

    // D = 768 + floor(G x + 1/2) and DF = 1536 + floor(2 G x + 1/2) with x = m + corr, where the correction
    // corr is in 1/256 LSB
    function automatic int scaled(input int m, input int corr = 0);
        longint x256 = 256 * longint'(m) + longint'(corr);
        return 768 + floor_div(x256 * gain_q + (longint'(1) <<< 22), longint'(1) <<< 23);
    endfunction

    function automatic int scaled_fine(input int m, input int corr = 0);
        longint x256 = 256 * longint'(m) + longint'(corr);
        return 1536 + floor_div(x256 * gain_q + (longint'(1) <<< 21), longint'(1) <<< 22);
    endfunction

    // The calibration words in the bench's order (e_P6, e_N6, e_P7, e_N7, E1p, E1n), in 1/256 LSB. The
    // correction follows decisions 1 to 3 and, in x1.5 only, the polarity.
    localparam int WORD_MAX = 2047;
    localparam int WORD_MIN = -2048;

    int words_model [6] = '{0, 0, 0, 0, 0, 0};

    function automatic int correction_of(input int c, input bit comp, input bit p, input int words [6]);
        int corr;
        corr = (((c >> 9) & 1) != 0 ? words[4] : -words[5])
             + (((c >> 8) & 1) != 0 ? words[3] : -words[2])
             + (((c >> 7) & 1) != 0 ? words[1] : -words[0]);
        if (comp) corr += p ? words[5] : -words[4];
        return corr;
    endfunction

    // the middle of raw bin c in LSB / alpha: whole in both ranges
    function automatic int middle_of(input int c, input bit comp, input bit p);
        return !comp ? c - 511 : p ? c - 231 : c - 792;
    endfunction

    function automatic int output_code(input int c, input bit comp, input bit p, input int corr = 0);
        int y;
        if (comp && c == 0 && !p) return 0;
        if (comp && c == 1023 && p) return 1535;
        y = scaled(middle_of(c, comp, p), corr);
        return (y < 0) ? 0 : (y > 1535) ? 1535 : y;
    endfunction

    function automatic int fine_code(input int c, input bit comp, input bit p, input int corr = 0);
        int y;
        if (comp && c == 0 && !p) return 0;
        if (comp && c == 1023 && p) return 3070;
        y = scaled_fine(middle_of(c, comp, p), corr);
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
        r.d     = output_code(r.c, comp, r.p, correction_of(r.c, comp, r.p, words_model));
        r.df    = fine_code(r.c, comp, r.p, correction_of(r.c, comp, r.p, words_model));
        r.fixed = -1;
        r.cal   = 1'b0;
        r.words = words_model;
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

    // Calibration as sar_logic.md describes it: the control table decides which conversions calibrate, the
    // configuration table gives their DAC words, and the model's own weights give the codes they resolve.
    typedef struct {
        real p [10];        // weight errors of each side's bits, in LSB
        real n [10];
        real unit;          // the P side's unit and quarter cell, which only dither
        real quarter;
    } mismatch_t;

    mismatch_t mismatch;
    real    cal_offset = 0.0;       // comparator offset while calibrating, in V
    int     repeats = 1;            // pairs a step, 2^CAL_REPEAT_LOG2 of the logic
    int     cal_index = -1;         // the next calibration conversion, -1 when none runs
    bit     cal_history = 1'b0;     // CAL at the last boundary, from the second conversion on
    bit     cal_request = 1'b0;     // CAL from the next boundary on
    longint cal_sum = 0;            // c7(X) - c7(R) over the step so far
    int     calibrations = 0;

    function automatic string step_name(input int step);
        case (step)
            0:       return "P6";
            1:       return "N6";
            2:       return "P7";
            3:       return "N7";
            4:       return "D1P";
            default: return "D1N";
        endcase
    endfunction

    function automatic string word_name(input int index);
        case (index)
            0:       return "e_P6";
            1:       return "e_N6";
            2:       return "e_P7";
            3:       return "e_N7";
            4:       return "E1p";
            default: return "E1n";
        endcase
    endfunction

    function automatic bit next_is_calibration();
        if (cal_index >= 0) return cal_index < 12 * repeats;
        return conversions.size() >= 1 && cal_request && !cal_history;
    endfunction

    // A and B of the configuration table with the pair's dither: the P side's unit for i[0], its quarter cell
    // for i[1], and k = i[6:2] on bits 4 to 0 of the ruler side in A
    function automatic void set_configuration(inout conversion_t r);
        int k = (r.pair >> 2) & 31;
        r.a_p = DAC_RESET;
        r.a_n = DAC_RESET;
        r.b_p = DAC_RESET;
        r.b_n = DAC_RESET;
        if (!r.is_reference)
            case (r.step)
                0: begin r.a_p[5:0] = '1; r.b_p[6] = 1'b1; end
                1: begin r.a_n[5:0] = '1; r.b_n[6] = 1'b1; end
                2: begin r.a_p[6:0] = '1; r.b_p[7] = 1'b1; end
                3: begin r.a_n[6:0] = '1; r.b_n[7] = 1'b1; end
                4: begin r.a_p[9] = 1'b0; r.a_n[8] = 1'b1; r.a_p[7] = 1'b1; r.b_n[7] = 1'b1; end
                default: begin r.a_p[7] = 1'b1; r.b_p[8] = 1'b1; r.b_n[9] = 1'b0; r.b_n[7] = 1'b1; end
            endcase
        if (r.step == 1 || r.step == 3) r.a_p[4:0] = 5'(k);
        else                            r.a_n[4:0] = 5'(k);
        r.a_unit    = (r.pair & 1) != 0;
        r.a_quarter = (r.pair & 2) != 0;
    endfunction

    // The code the model's comparator gives: the residue B - A plus the offset, resolved by bits 5 to 0 and
    // decision 10. The top plates are computed as the model computes them, so that the codes match exactly.
    function automatic int predicted_c7(input conversion_t r, output real margin);
        real volts = VREFP - VREFN;
        real sampled_p = adc.dac(1'b0, r.a_p, r.a_unit, r.a_quarter);
        real sampled_n = adc.dac(1'b1, r.a_n, 1'b0, 1'b0);
        logic [9:0] bp = r.b_p;
        logic [9:0] bn = r.b_n;
        real difference;
        int  c7 = 0;
        margin = 1.0;
        for (int i = 5; i >= -1; i--) begin
            difference = (vinp + volts * (adc.dac(1'b0, bp, 1'b0, 1'b0) - sampled_p))
                       - (vinn + volts * (adc.dac(1'b1, bn, 1'b0, 1'b0) - sampled_n)) + adc.offset;
            if (magnitude(difference) < margin) margin = magnitude(difference);
            c7 = 2 * c7 + ((difference > 0.0) ? 1 : 0);
            if (i >= 0) begin
                if (difference > 0.0) bn[i] = 1'b1;
                else                  bp[i] = 1'b1;
            end
        end
        return c7;
    endfunction

    // A step's word in 1/256 LSB: s sum 256 / REPEAT rounded half up once, less the nominal difference, plus
    // the words it builds on, saturated to 12 bits
    function automatic int word_of(input int step, input longint sum, input int count, input int words [6]);
        longint sign = (step == 1 || step == 3) ? -1 : 1;
        int word = floor_div(sign * sum * 256 + longint'(count) / 2, longint'(count));
        case (step)
            0, 1:    word -= 256;
            2:       word += words[0] - 256;
            3:       word += words[1] - 256;
            default: word += words[2] + words[3];
        endcase
        return (word > WORD_MAX) ? WORD_MAX : (word < WORD_MIN) ? WORD_MIN : word;
    endfunction

    // The next calibration conversion of a held zero input
    function automatic conversion_t calibration_conversion(input bit comp);
        conversion_t r;
        int  in_step;
        real margin;
        r.vd           = 0.0;
        r.comp         = comp;
        r.p            = 1'b0;
        r.c            = 0;
        r.d            = 0;
        r.df           = 0;
        r.fixed        = -1;
        r.cal          = 1'b1;
        r.step         = cal_index / (2 * repeats);
        in_step        = cal_index % (2 * repeats);
        r.is_reference = (in_step % 2) == 1;
        r.pair         = in_step / 2;
        set_configuration(r);
        r.c7 = predicted_c7(r, margin);
        if (margin < 1e-6 * LSB)
            fail($sformatf("bench: step %s, pair %0d leaves a residue %.3g LSB from a threshold, too close to predict",
                           step_name(r.step), r.pair, margin / LSB));
        if (r.is_reference) cal_sum -= longint'(r.c7);
        else                cal_sum += longint'(r.c7);
        if (in_step == 2 * repeats - 1) begin
            words_model[r.step] = word_of(r.step, cal_sum, repeats, words_model);
            cal_sum = 0;
        end
        r.words = words_model;
        cal_index++;
        return r;
    endfunction

    // Weights for the conversion about to start: the mismatch and the offset while calibrating, ideal otherwise
    task automatic set_weights(input bit calibrating);
        adc.set_ideal(alpha);
        if (!calibrating) return;
        for (int i = 0; i < 10; i++) begin
            adc.weight_p[i] += alpha * mismatch.p[i] / 512.0;
            adc.weight_n[i] += alpha * mismatch.n[i] / 512.0;
        end
        adc.weight_pu += alpha * mismatch.unit / 512.0;
        adc.weight_pq += alpha * mismatch.quarter / 512.0;
        adc.offset     = cal_offset;
    endtask

    // Words forced into the logic's word registers from the next conversion on
    int forced_words [6] = '{0, 0, 0, 0, 0, 0};
    int pending_words [6];
    bit words_pending = 1'b0;
    int saturation_decided = 0;     // x1.5 saturations where the scaled value lies inside the range
    int clip_decided = 0;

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
        if (conversions[n].cal)
            return $sformatf("alpha %.6f, conversion %0d (calibration step %s, %s of pair %0d), cycle %0d %s",
                             alpha, n, step_name(conversions[n].step), conversions[n].is_reference ? "R" : "X",
                             conversions[n].pair, k, half_text);
        return $sformatf("alpha %.6f, conversion %0d (vd %.6f V, %s), cycle %0d %s", alpha, n,
                         conversions[n].vd, range_text, k, half_text);
    endfunction

    // bottom-plate words after the falling edge of cycle k, by the cycle table
    function automatic void dac_after(input int n, input int k, output logic [9:0] bp, output logic [9:0] bn,
                                      output logic bpu, output logic bnu, output logic bpq);
        logic [9:0] c;
        bp  = DAC_RESET;
        bn  = DAC_RESET;
        bpu = 1'b0;
        bnu = 1'b0;
        bpq = 1'b0;
        if (n < 0 || k < 0) return;

        // calibration: A with the dither from cycle 0, B from cycle 4, then decisions 4 to 9 on bits 5 to 0
        if (conversions[n].cal) begin
            c = 10'(conversions[n].c7);
            if (k <= 3) begin
                bp  = conversions[n].a_p;
                bn  = conversions[n].a_n;
                bpu = conversions[n].a_unit;
                bpq = conversions[n].a_quarter;
            end else if (k <= 14) begin
                bp = conversions[n].b_p;
                bn = conversions[n].b_n;
                for (int j = 8; j <= k && j <= 13; j++)
                    if (c[14 - j]) bn[13 - j] = 1'b1;
                    else           bp[13 - j] = 1'b1;
            end
            return;
        end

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
        int n, k;
        bit high, cal;
        logic [9:0] bp, bn;
        logic bpu, bnu, bpq;
        position(t, n, k, high);
        if (n < 0) return e;
        if (n >= conversions.size()) begin
            fail($sformatf("%s: the bench has no record of this conversion", where(t)));
            return e;
        end
        cal      = conversions[n].cal;
        e.smp    = (k <= 3);
        if (cal) e.cmpclk = high && k >= 8 && k <= 14;
        else     e.cmpclk = high && ((k == 3 && conversions[n].comp) || (k >= 5 && k <= 14));
        e.valid  = (k == 15) && (n >= 1) && !cal;
        e.busy   = cal;
        if (k == 15) begin
            e.d  = 11'(conversions[n].shown_d);
            e.df = 12'(conversions[n].shown_df);
        end else if (n >= 1) begin
            e.d  = 11'(conversions[n - 1].shown_d);
            e.df = 12'(conversions[n - 1].shown_df);
        end else begin
            e.d  = 11'd0;
            e.df = 12'd0;
        end
        dac_after(n, high ? k - 1 : k, bp, bn, bpu, bnu, bpq);
        e.dp  = ~bp;
        e.dn  = ~bn;
        e.dpu = ~bpu;
        e.dnu = ~bnu;
        e.dpq = ~bpq;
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
        if (seen.busy !== want.busy)
            fail($sformatf("%s: BUSY %b, expected %b", context_text, seen.busy, want.busy));
        if ({seen.dp, seen.dpu, seen.dpq, seen.dn, seen.dnu} !== {want.dp, want.dpu, want.dpq, want.dn, want.dnu})
            fail($sformatf("%s: DP %b DPU %b DPQ %b DN %b DNU %b, expected %b %b %b %b %b", context_text,
                           seen.dp, seen.dpu, seen.dpq, seen.dn, seen.dnu,
                           want.dp, want.dpu, want.dpq, want.dn, want.dnu));
    endfunction

    // the word registers of the bench's logic, or of the one at 1024 pairs
    function automatic void read_words(input bit full, output int seen [6]);
        seen[0] = full ? int'(adc_full.sar.e_p6) : int'(adc.sar.e_p6);
        seen[1] = full ? int'(adc_full.sar.e_n6) : int'(adc.sar.e_n6);
        seen[2] = full ? int'(adc_full.sar.e_p7) : int'(adc.sar.e_p7);
        seen[3] = full ? int'(adc_full.sar.e_n7) : int'(adc.sar.e_n7);
        seen[4] = full ? int'(adc_full.sar.e1p) : int'(adc.sar.e1p);
        seen[5] = full ? int'(adc_full.sar.e1n) : int'(adc.sar.e1n);
    endfunction

    function automatic void check_words(input string context_text, input int want [6], input bit full = 1'b0);
        int seen [6];
        read_words(full, seen);
        if (seen != want)
            fail({$sformatf("%s: words e_P6 %0d e_N6 %0d e_P7 %0d e_N7 %0d E1p %0d E1n %0d", context_text,
                            seen[0], seen[1], seen[2], seen[3], seen[4], seen[5]),
                  $sformatf(", expected %0d %0d %0d %0d %0d %0d",
                            want[0], want[1], want[2], want[3], want[4], want[5])});
    endfunction

    // End of a conversion: decisions, polarity, fixed codes, CMPCLK pulses and the words. A calibration
    // conversion resolves c7 with seven pulses, and the words change only at the end of their own step.
    function automatic void check_conversion(input int n, input bit high);
        conversion_t r = conversions[n];
        string text = where($realtime);
        int pulse_count = pulses.exists(n) ? pulses[n] : 0;
        if (high) begin
            check_words(text, r.words);
            if (d > 11'd1535 || df > 12'd3070)
                fail($sformatf("%s: D %0d or DF %0d beyond its clip", text, d, df));
        end
        if (r.cal) begin
            if (high && int'(adc.sar.copy_c[6:0]) != r.c7)
                fail($sformatf("%s: c7 %0d, the model's weights give %0d", text, adc.sar.copy_c[6:0], r.c7));
            if (!high && pulse_count != 7)
                fail($sformatf("%s: %0d CMPCLK pulses, expected 7", text, pulse_count));
            if (high) checked++;
            return;
        end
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
        end else if (pulse_count != (r.comp ? 11 : 10))
            fail($sformatf("%s: %0d CMPCLK pulses, expected %0d", text, pulse_count, r.comp ? 11 : 10));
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

    // Outputs change only at the edges of the cycle table or when reset is asserted: SMP, D, VALID and BUSY at
    // a rising edge, the DAC at a falling edge, CMPCLK at either.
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
            if ((changed.smp || changed.valid || changed.d != '0 || changed.df != '0 || changed.busy)
                && !on_grid(t, T_HALF))
                fail($sformatf("%s: SMP, D, DF, VALID or BUSY changed away from a rising CLK edge", where(t)));
            if (changed.cmpclk && !on_grid(t, T_HALF) && !on_grid(t, 0.0))
                fail($sformatf("%s: CMPCLK changed away from a CLK edge", where(t)));
            if ((changed.dp != '0 || changed.dpu || changed.dpq || changed.dn != '0 || changed.dnu)
                && !on_grid(t, 0.0))
                fail($sformatf("%s: DAC word changed away from a falling CLK edge", where(t)));
        end
        last_outputs = outputs_now;
    end

    // BUSY's length, unless a reset ends it
    real busy_rise = 0.0;

    always @(posedge busy) busy_rise = $realtime;

    always @(negedge busy) begin
        real conversions_busy;
        if (!in_reset) begin
            conversions_busy = ($realtime - busy_rise) / (16.0 * T_CLK);
            calibrations++;
            $display("alpha %.6f: calibration %0d held BUSY for %.3f conversions", alpha, calibrations,
                     conversions_busy);
            if (magnitude(conversions_busy - 12.0 * repeats) > 1e-6)
                fail($sformatf("%s: BUSY high for %.3f conversions, expected 12 x %0d", where($realtime),
                               conversions_busy, repeats));
        end
    end

    // stimulus
    task automatic wait_until(input real t);
        if (t < $realtime) $fatal(1, "bench: %.3f ns is already past at %.3f ns", t, $realtime);
        /* verilator lint_off ZERODLY */
        if (t > $realtime) #(t - $realtime);
        /* verilator lint_on ZERODLY */
    endtask

    // A reset stops a calibration at once and clears every word
    task automatic assert_reset(input string why);
        reset_time = $realtime;
        in_reset   = 1'b1;
        rst_n      = 1'b0;
        cal_index   = -1;
        cal_history = 1'b0;
        cal_sum     = 0;
        words_model = '{0, 0, 0, 0, 0, 0};
        #0.01;
        compare($sformatf("alpha %.6f, %.3f ns, at once after reset %s", alpha, $realtime, why), outputs_now,
                RESET_OUTPUTS);
        check_words($sformatf("alpha %.6f, %.3f ns, at once after reset %s", alpha, $realtime, why), words_model);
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

    // One process sets up every conversion. Verilator copies a task with delays into each of its callers,
    // and with the setup in all of them the build took minutes.
    typedef struct {
        real vd;
        bit  comp;
        int  fixed;
    } request_t;

    request_t requests [$];
    int requested = 0;
    int served = 0;

    task automatic convert(input real vd, input bit comp, input int fixed = -1);
        request_t request;
        request.vd    = vd;
        request.comp  = comp;
        request.fixed = fixed;
        requests.push_back(request);
        requested++;
        wait (served == requested);
    endtask

    initial forever begin
        request_t request;
        wait (requests.size() > 0);
        request = requests.pop_front();
        set_up(request.vd, request.comp, request.fixed);
        served++;
    end

    // Inputs, RANGE and CAL for conversion n are set in cycle 15 of conversion n - 1, before the rising edge
    // that latches them. While the control table says that n calibrates, the inputs are held together and vd
    // is not used.
    task automatic set_up(input real vd, input bit comp, input int fixed);
        conversion_t r;
        int  n = conversions.size();
        int  y;
        bit  calibrating;
        wait_until(start0 + (16 * n - 1) * T_CLK + 10.0);
        range_pin   = comp;
        calibrating = next_is_calibration();
        cal_pin     = cal_request;
        if (n >= 1) cal_history = cal_request;
        if (calibrating) begin
            if (cal_index < 0) cal_index = 0;
            vinp = VCM;
            vinn = VCM;
            set_weights(1'b1);
            r = calibration_conversion(comp);
        end else begin
            cal_index = -1;
            if (words_pending) words_model = pending_words;
            vinp = VCM + vd / 2.0;
            vinn = VCM - vd / 2.0;
            set_weights(1'b0);
            r       = reference(vd, comp);
            r.fixed = fixed;
            if (distance_to_threshold(vd, comp) < 1e-9)
                fail($sformatf("bench: %.9f V sits on a threshold, where the reference cannot decide", vd));

            // codes that the x1.5 saturation or the clips decide
            y = scaled(middle_of(r.c, comp, r.p), correction_of(r.c, comp, r.p, words_model));
            if (comp && (r.c == 0 && !r.p || r.c == 1023 && r.p)) begin
                if (y > 0 && y < 1535) saturation_decided++;
            end else if (y < 0 || y > 1535)
                clip_decided++;
        end

        // D and DF from cycle 15 on: the conversion's own codes when it is valid, else the last ones
        if (n >= 1 && !r.cal) begin
            r.shown_d  = r.d;
            r.shown_df = r.df;
        end else begin
            r.shown_d  = (n >= 1) ? conversions[n - 1].shown_d : 0;
            r.shown_df = (n >= 1) ? conversions[n - 1].shown_df : 0;
        end
        conversions.push_back(r);

        // forced words take effect after the word check of conversion n - 1
        if (words_pending && !calibrating) begin
            wait_until(start0 + (16 * n - 1) * T_CLK + 40.0);
            forced_words  = pending_words;
            words_pending = 1'b0;
        end
    endtask

    // CAL changed in cycle k of the last conversion set up
    task automatic cal_at(input bit level, input int k);
        wait_until(start0 + (16 * (conversions.size() - 1) + k) * T_CLK + 10.0);
        cal_pin     = level;
        cal_request = level;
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

    // The words against the step errors of a mismatch, by the formulas of the calibration design, in 1/256
    // LSB. With an exact ruler and no noise the codes of a pair do not change with k, so the four dither
    // phases resolve a measured difference to a quarter LSB only: the mean of ceil(r - j/4) over j = 0..3 is
    // ceil(4 r)/4. A word is therefore exact when every difference in its chain is a whole number of quarter
    // LSB, and otherwise within a quarter LSB for each difference in its chain (one for e_P6 and e_N6, two for
    // e_P7 and e_N7, five for E1p and E1n) and half a word LSB for each rounding. Dither cells off by less than
    // the offset's 0.1 LSB margin change nothing, because X and R of a pair share them. With noise we allow
    // four times the rms error that the calibration design gives for 1024 pairs (0.015 LSB a difference,
    // 0.035 LSB for E1p and E1n).
    function automatic void check_true_words(input string name, input bit full, input mismatch_t errors);
        int  units [10] = '{2, 4, 8, 16, 32, 64, 128, 256, 256, 256};
        int  chain [6] = '{1, 1, 2, 2, 5, 5};
        real noise_rms [6] = '{0.015, 0.015, 0.021, 0.021, 0.035, 0.035};
        real weight_p [10], weight_n [10];
        real ruler_p = 0.0, ruler_n = 0.0;
        real difference [6], expected [6];
        bit  quarters [6];
        int  seen [6];
        real tolerance;
        for (int i = 0; i < 10; i++) begin
            weight_p[i] = units[i] / 2.0 + errors.p[i];
            weight_n[i] = units[i] / 2.0 + errors.n[i];
        end
        for (int i = 0; i < 6; i++) begin
            ruler_p += weight_p[i];
            ruler_n += weight_n[i];
        end

        // each step's difference, then the words it builds
        difference[0] = weight_p[6] - ruler_p;
        difference[1] = weight_n[6] - ruler_n;
        difference[2] = weight_p[7] - weight_p[6] - ruler_p;
        difference[3] = weight_n[7] - weight_n[6] - ruler_n;
        difference[4] = weight_p[9] + weight_n[8] - weight_p[7] - weight_n[7];
        difference[5] = weight_p[8] + weight_n[9] - weight_p[7] - weight_n[7];
        expected[0] = difference[0] - 1.0;
        expected[1] = difference[1] - 1.0;
        expected[2] = difference[2] - 1.0 + expected[0];
        expected[3] = difference[3] - 1.0 + expected[1];
        expected[4] = difference[4] + expected[2] + expected[3];
        expected[5] = difference[5] + expected[2] + expected[3];
        foreach (quarters[i])
            quarters[i] = magnitude(4.0 * difference[i] - $floor(4.0 * difference[i] + 0.5)) < 1e-9;
        quarters[2] = quarters[2] && quarters[0];
        quarters[3] = quarters[3] && quarters[1];
        quarters[4] = quarters[4] && quarters[2] && quarters[3];
        quarters[5] = quarters[5] && quarters[2] && quarters[3];

        read_words(full, seen);
        for (int i = 0; i < 6; i++) begin
            if (full)             tolerance = 4.0 * 256.0 * noise_rms[i];
            else if (quarters[i]) tolerance = 1e-6;
            else                  tolerance = chain[i] * (64.0 + 0.5);
            $display("%s: %s = %0d, the weights give %.3f (tolerance %.1f)", name, word_name(i), seen[i],
                     256.0 * expected[i], tolerance);
            if (magnitude(seen[i] - 256.0 * expected[i]) > tolerance)
                fail($sformatf("%s: %s is %0d, the weights give %.3f within %.1f", name, word_name(i), seen[i],
                               256.0 * expected[i], tolerance));
        end
    endfunction

    function automatic mismatch_t arbitrary_mismatch();
        mismatch_t errors = no_mismatch();
        errors.p[6] = 0.37;
        errors.n[6] = -0.21;
        errors.p[7] = 0.52;
        errors.n[7] = -0.44;
        errors.p[9] = 0.83;
        errors.p[8] = -0.29;
        errors.n[9] = 0.16;
        errors.n[8] = -0.68;
        return errors;
    endfunction

    function automatic mismatch_t no_mismatch();
        mismatch_t none;
        for (int i = 0; i < 10; i++) begin
            none.p[i] = 0.0;
            none.n[i] = 0.0;
        end
        none.unit    = 0.0;
        none.quarter = 0.0;
        return none;
    endfunction

    // Held conversions until the calibration has run, RANGE at random and at times changed in mid-conversion,
    // the last calibration conversion's always. With toggle, CAL is low at two boundaries in the middle.
    task automatic calibrate(input bit toggle);
        bit comp;
        if (!next_is_calibration())
            fail($sformatf("bench: conversion %0d does not start a calibration", conversions.size()));
        while (next_is_calibration()) begin
            if (toggle && cal_index == 3 * repeats) cal_request = 1'b0;
            if (toggle && cal_index == 3 * repeats + 2) cal_request = 1'b1;
            comp = draw() < 0.5;
            if (cal_index == 12 * repeats - 1) convert_flipped(0.0, comp, 8);
            else if (draw() < 0.1)             convert_flipped(0.0, comp, 1 + int'($floor(draw() * 14.0)));
            else                               convert(0.0, comp);
        end
    endtask

    task automatic convert_random(input int count);
        bit comp;
        repeat (count) begin
            comp = draw() < 0.5;
            convert(clear_of_thresholds(2.2 * draw() - 1.1, comp), comp);
        end
    endtask

    // every raw bin of x1.5 and every raw code of x1, and inputs beyond both
    task automatic sweep_codes();
        real beyond [3] = '{0.95, 1.0, 1.5};
        for (int m = -800; m <= 800; m++)
            convert(input_of(m), 1'b1);
        foreach (beyond[i]) begin
            convert(beyond[i], 1'b1);
            convert(-beyond[i], 1'b1);
        end
        for (int c = 0; c <= 1023; c++)
            convert(input_of(c - 511), 1'b0);
        convert(0.65, 1'b0);
        convert(-0.65, 1'b0);
    endtask

    task automatic force_words();
        force adc.sar.cal_word[0].word_q = 12'(forced_words[0]);
        force adc.sar.cal_word[1].word_q = 12'(forced_words[1]);
        force adc.sar.cal_word[2].word_q = 12'(forced_words[2]);
        force adc.sar.cal_word[3].word_q = 12'(forced_words[3]);
        force adc.sar.cal_word[4].word_q = 12'(forced_words[4]);
        force adc.sar.cal_word[5].word_q = 12'(forced_words[5]);
    endtask

    // the registers keep the forced values until the next reset
    task automatic release_words();
        release adc.sar.cal_word[0].word_q;
        release adc.sar.cal_word[1].word_q;
        release adc.sar.cal_word[2].word_q;
        release adc.sar.cal_word[3].word_q;
        release adc.sar.cal_word[4].word_q;
        release adc.sar.cal_word[5].word_q;
    endtask

    task automatic run_calibration_pass(input real pass_alpha);
        mismatch_t quarters, arbitrary, saturating;
        int word_sets [5][6] = '{'{WORD_MAX, WORD_MAX, WORD_MAX, WORD_MAX, WORD_MAX, WORD_MAX},
                                 '{WORD_MIN, WORD_MIN, WORD_MIN, WORD_MIN, WORD_MIN, WORD_MIN},
                                 '{WORD_MAX, WORD_MIN, WORD_MIN, WORD_MAX, WORD_MAX, WORD_MIN},
                                 '{WORD_MIN, WORD_MAX, WORD_MAX, WORD_MIN, WORD_MIN, WORD_MAX},
                                 '{37, -81, 154, -9, 301, -222}};
        int start = checked;

        alpha      = pass_alpha;
        cal_offset = 0.1 * LSB;

        // Step errors in LSB. The first set is in whole quarter LSB with the dither cells slightly off; the
        // second is arbitrary; the third drives e_P6, E1p to the top and e_N6, E1n to the bottom.
        quarters  = no_mismatch();
        quarters.p[6] = 0.25;
        quarters.n[6] = -0.5;
        quarters.p[7] = 0.75;
        quarters.n[7] = -0.25;
        quarters.p[9] = 0.5;
        quarters.p[8] = -0.25;
        quarters.n[9] = 0.25;
        quarters.n[8] = -0.75;
        quarters.unit    = 0.03;
        quarters.quarter = -0.02;
        arbitrary = arbitrary_mismatch();
        saturating = no_mismatch();
        saturating.p[6] = 9.0;
        saturating.n[6] = -9.0;
        saturating.p[9] = 9.0;
        saturating.n[9] = -9.0;

        release_reset();
        convert(input_of(100.0), 1'b1);
        convert(input_of(-37.0), 1'b0);

        // Ideal weights. CAL rises in mid-conversion, which still ends valid with its code, is low at two
        // boundaries during the calibration, and stays high after it, which starts no second one.
        mismatch = no_mismatch();
        convert(input_of(250.0), 1'b1);
        cal_at(1'b1, 8);
        calibrate(1'b1);
        convert(input_of(-420.0), 1'b0);
        check_true_words($sformatf("alpha %.6f, ideal weights", alpha), 1'b0, mismatch);
        convert(input_of(420.0), 1'b1);
        convert(input_of(-3.0), 1'b1);
        convert(input_of(3.0), 1'b0);

        // CAL held high through RST_N: one calibration, from the second conversion, with quarter-LSB errors
        finish_segment();
        assert_reset("with CAL high");
        release_reset();
        convert(input_of(-90.0), 1'b1);
        mismatch = quarters;
        calibrate(1'b0);
        convert(input_of(90.0), 1'b1);
        check_true_words($sformatf("alpha %.6f, quarter-LSB mismatch", alpha), 1'b0, mismatch);
        convert(input_of(-91.0), 1'b0);
        convert(input_of(91.0), 1'b0);
        convert_random(100);

        // the other mismatches, each calibration after CAL low at a boundary, then the words in the arithmetic
        cal_request = 1'b0;
        convert(input_of(700.0), 1'b1);
        mismatch    = arbitrary;
        cal_request = 1'b1;
        calibrate(1'b0);
        convert(input_of(-700.0), 1'b1);
        check_true_words($sformatf("alpha %.6f, arbitrary mismatch", alpha), 1'b0, mismatch);
        convert_random(100);

        cal_request = 1'b0;
        convert(input_of(-510.0), 1'b0);
        mismatch    = saturating;
        cal_request = 1'b1;
        calibrate(1'b0);
        convert(input_of(510.0), 1'b0);
        if (words_model[0] != WORD_MAX || words_model[1] != WORD_MIN || words_model[4] != WORD_MAX
            || words_model[5] != WORD_MIN)
            fail($sformatf("bench: the large step errors did not take four words to their limits"));
        convert_random(100);

        // reset in step P7, after e_P6 and e_N6 are written
        cal_request = 1'b0;
        convert(input_of(64.0), 1'b1);
        mismatch    = quarters;
        cal_request = 1'b1;
        while (cal_index < 5 * repeats) convert(0.0, 1'b1);
        if (words_model[0] == 0 || words_model[1] == 0)
            fail($sformatf("bench: the calibration had written no word before its reset"));
        reset_during(8, 1'b1, "during a calibration");
        cal_pin     = 1'b0;
        cal_request = 1'b0;
        release_reset();
        convert(input_of(64.0), 1'b1);
        convert(input_of(-64.0), 1'b1);
        convert(input_of(-130.0), 1'b0);

        // a whole calibration after the one that the reset stopped
        cal_request = 1'b1;
        calibrate(1'b0);
        convert(input_of(130.0), 1'b1);
        check_true_words($sformatf("alpha %.6f, quarter-LSB mismatch after a reset", alpha), 1'b0, mismatch);
        cal_request = 1'b0;
        convert(input_of(-131.0), 1'b0);
        finish_segment();
        assert_reset("before the words are forced");

        // Words forced to both limits and between: every raw code of both ranges and polarities. With the
        // words at -2048 the x1.5 saturation decides codes whose scaled value is inside the range.
        release_reset();
        force_words();
        foreach (word_sets[i]) begin
            pending_words = word_sets[i];
            words_pending = 1'b1;
            sweep_codes();
        end
        finish_segment();
        release_words();
        $display("alpha %.6f: %0d codes decided by the x1.5 saturation inside the range, %0d by a clip", alpha,
                 saturation_decided, clip_decided);
        if (saturation_decided == 0 || clip_decided == 0)
            fail($sformatf("alpha %.6f: the forced words never reached the saturation or the clips", alpha));
        $display("alpha %.6f: %0d conversions checked with calibration, %0d calibrations", alpha, checked - start,
                 calibrations);
    endtask

    // A second logic at its default of 1024 pairs a step, with comparator noise, alongside the passes. Without
    // noise every k repeats the same codes, so s sum 256 / REPEAT comes out whole and the words' rounding is
    // never used. CAL is held high through its reset, so its one calibration starts with the second conversion.
    // Its clock stops when the calibration is over, to save run time.
    localparam int FULL_REPEAT_LOG2 = 10;
    localparam int FULL_REPEATS = 1 << FULL_REPEAT_LOG2;

    logic        full_rst_n = 1'b0;
    logic        full_cal = 1'b0;
    logic        full_smp, full_cmpclk, full_valid, full_busy;
    logic [10:0] full_d;
    logic [11:0] full_df;
    real         full_vin = VCM;
    bit          full_done = 1'b0;
    wire         full_clk = clk && !full_done;

    outsar_adc_model #(.CAL_REPEAT_LOG2(FULL_REPEAT_LOG2)) adc_full (
        .VINP(full_vin), .VINN(full_vin), .VREFP(VREFP), .VREFN(VREFN),
        .CLK(full_clk), .RST_N(full_rst_n), .RANGE(1'b1), .CAL(full_cal),
        .SMP(full_smp), .CMPCLK(full_cmpclk), .D(full_d), .DF(full_df), .VALID(full_valid), .BUSY(full_busy)
    );

    int     full_index = -1;        // the running calibration conversion, -1 outside one
    int     full_conversion = -1;
    longint full_sum = 0;
    int     full_words [6] = '{0, 0, 0, 0, 0, 0};
    int     full_rounded = 0;       // steps whose word was rounded
    int     full_ties = 0;          // of those, steps exactly half way
    real    full_rise = 0.0;

    initial begin
        mismatch_t errors;
        errors = arbitrary_mismatch();
        wait (gain_q > 0);
        adc_full.set_ideal(gain);
        for (int i = 0; i < 10; i++) begin
            adc_full.weight_p[i] += gain * errors.p[i] / 512.0;
            adc_full.weight_n[i] += gain * errors.n[i] / 512.0;
        end
        adc_full.noise_rms = 0.2 * LSB;
        adc_full.offset    = 0.3 * LSB;
        adc_full.seed      = 7;
        full_cal = 1'b1;
        @(negedge clk);
        #10 full_rst_n = 1'b1;
    end

    always @(negedge full_busy)
        if (magnitude(($realtime - full_rise) / (16.0 * T_CLK) - 12.0 * FULL_REPEATS) > 1e-6)
            fail($sformatf("logic at 1024 pairs: BUSY high for %.3f conversions, expected 12 x %0d",
                           ($realtime - full_rise) / (16.0 * T_CLK), FULL_REPEATS));

    // Each conversion is taken at the next SMP rise, when its copy register and words have settled
    always @(posedge full_smp) begin
        int     step, in_step;
        longint remainder;
        full_conversion++;
        #1;
        if (full_index >= 0) begin
            step    = full_index / (2 * FULL_REPEATS);
            in_step = full_index % (2 * FULL_REPEATS);
            if (in_step % 2 == 1) full_sum -= longint'(adc_full.sar.copy_c[6:0]);
            else                  full_sum += longint'(adc_full.sar.copy_c[6:0]);
            if (in_step == 2 * FULL_REPEATS - 1) begin
                remainder = ((step == 1 || step == 3) ? -full_sum : full_sum) * 256 % longint'(FULL_REPEATS);
                if (remainder < 0) remainder += longint'(FULL_REPEATS);
                if (remainder != 0) full_rounded++;
                if (remainder == longint'(FULL_REPEATS) / 2) full_ties++;
                full_words[step] = word_of(step, full_sum, FULL_REPEATS, full_words);
                full_sum = 0;
                check_words($sformatf("logic at 1024 pairs, end of step %s", step_name(step)), full_words, 1'b1);
            end
        end
        if (full_busy && full_index < 0) begin
            full_rise = $realtime - 1.0;
            if (full_conversion != 1)
                fail($sformatf("logic at 1024 pairs: BUSY rose with conversion %0d, expected 1", full_conversion));
        end
        if (full_busy)           full_index++;
        else if (full_index > 0) full_done = 1'b1;
        if (!full_busy)          full_index = -1;
    end

    // the calibration at 1024 pairs: words against the weights, and the rounding used
    task automatic finish_full();
        if (!full_done) begin
            fail($sformatf("logic at 1024 pairs: the calibration did not end"));
            return;
        end
        check_true_words("logic at 1024 pairs, arbitrary mismatch with noise", 1'b1, arbitrary_mismatch());
        $display("logic at 1024 pairs: %0d steps rounded, %0d of them half way", full_rounded, full_ties);
        if (full_rounded == 0 || full_ties == 0)
            fail($sformatf("logic at 1024 pairs: no step rounded half way, so the rounding is not checked"));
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
        repeats = 1 << adc.sar.CAL_REPEAT_LOG2;
        run_pass(gain);
        assert_reset("between passes");
        run_pass(1.0);
        assert_reset("before the calibration");
        run_calibration_pass(gain);
        assert_reset("at the end");
        finish_full();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
