// SAR logic of the Outsar ADC. Each conversion takes 16 CLK cycles: four of tracking with a shift pre-set on one
// side, the reset of that shift after sampling, ten comparisons, and the output cycle. In x1.5 (COMP_EN high)
// the shift is the MSB half and more, on the side a polarity comparison picks; in x1 it is the P side's unit.
// D and DF are the raw code scaled by the fixed digital gain G, rounded to a LSB and to half a LSB. Apart from
// the cycle counter, every register group is clocked through a gate only in the cycles where one of its
// bits can change. CAL starts a foreground calibration: for each of six large steps, conversions of a held
// zero input measure the step against the smaller capacitors that nominally equal it, and the errors are
// added in the output arithmetic.
`timescale 1ns/1ps
module outsar_sar #(
    parameter int CAL_REPEAT_LOG2 = 10
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        COMP_EN,
    input  logic        CAL,
    input  logic        CMPP,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic        CMPN,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic        SMP,
    output logic        CMPCLK,
    output logic [9:0]  DP,
    output logic        DPU,
    output logic        DPQ,
    output logic [9:0]  DN,
    output logic        DNU,
    output logic [10:0] D,
    output logic [11:0] DF,
    output logic        VALID,
    output logic        BUSY
);

    // Digital gain G = C_B / (C_T + Cp) in Q1.15, where C_B = 1024 units is the array less the shift unit.
    // Cp scales every DAC step and the shift but not the sampled input. G is the middle of the extracted
    // values over the corners and crossings (0.99001 to 0.99297).
    localparam int GAIN_FRAC = 15;
    localparam int GAIN_Q    = 32489;

    // Range shift in half LSBs: MSB half (512), bits 4 and 3 (48) and the unit (1). It is odd on purpose,
    // so that no threshold sits at zero and the doubled codes of G < 1 stay away from mid-scale. In x1 the
    // unit alone gives the same half LSB.
    localparam int SHIFT2    = 561;
    localparam int SHIFT2_X1 = 1;

    localparam logic [9:0]  DAC_RST = 10'b10_0000_0000;
    localparam logic [10:0] D_MAX   = 11'd1535;
    localparam logic [11:0] DF_MAX  = 12'd3070;

    // Reset synchroniser. It stops its own clock once it has run: the gate idles high while rst_sync[1] is
    // set, and RST_N clears that bit asynchronously, which starts the clock again.
    logic [1:0] rst_sync;
    logic       clk_sync;

    outsar_clock_gate gate_sync (.CLK(CLK), .EN(!rst_sync[1]), .GCLK(clk_sync));

    always_ff @(posedge clk_sync or negedge RST_N)
        if (!RST_N) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    // RST_N also acts directly, so that outputs are defined when RST_N is low from time 0 with no edge
    wire rst_n = rst_sync[1] & RST_N;

    // Cycle counter in Gray code, the only register clocked in every cycle. One bit changes a cycle, which
    // halves the switching in the decodes that read it. at[n] is high in cycle n.
    function automatic logic [3:0] gray(input logic [3:0] n);
        return n ^ (n >> 1);
    endfunction

    logic [3:0]  k;
    logic [15:0] at;
    wire  [3:0]  k_binary = {k[3], ^k[3:2], ^k[3:1], ^k[3:0]};

    always_ff @(posedge CLK or negedge rst_n)
        if (!rst_n) k <= gray(4'd15);
        else        k <= gray(k_binary + 4'd1);

    always_comb
        for (int n = 0; n < 16; n++)
            at[n] = (k == gray(4'(n)));

    // SMP, VALID, range and calibration request (rising edge, cycles 3, 14 and 15). busy is high for the
    // whole of every calibration conversion. cal_count is the calibration's conversion count, which wraps
    // to 0 in the last one, so busy falls at the boundary that follows it.
    localparam int CAL_COUNT_BITS = CAL_REPEAT_LOG2 + 4;

    logic first;
    logic comp;
    logic smp_q, valid_q;
    logic cal_seen, busy;
    logic clk_sequence;
    logic [CAL_COUNT_BITS-1:0] cal_count;

    wire cal_start = CAL && !cal_seen && !first;

    outsar_clock_gate gate_sequence (.CLK(CLK), .EN(at[3] || at[14] || at[15]), .GCLK(clk_sequence));

    always_ff @(posedge clk_sequence or negedge rst_n)
        if (!rst_n) begin
            smp_q    <= 1'b0;
            valid_q  <= 1'b0;
            first    <= 1'b1;
            comp     <= 1'b1;
            cal_seen <= 1'b0;
            busy     <= 1'b0;
        end else begin
            smp_q   <= at[15];
            valid_q <= at[14] && !first && !busy;
            if (at[14]) first <= 1'b0;
            if (at[15]) begin
                comp     <= COMP_EN;
                cal_seen <= CAL && !first;
                busy     <= busy ? (cal_count != '0) : cal_start;
            end
        end

    // comparator enable (falling edge, cycles 2, 3, 4, 14 and in calibration 7). A calibration conversion
    // makes no polarity comparison and skips decisions 1 to 3.
    logic cmp_en;
    logic clk_cmp_en;

    outsar_clock_gate gate_cmp_en (.CLK(CLK), .EN(at[2] || at[3] || at[4] || at[14] || busy && at[7]),
                                   .GCLK(clk_cmp_en));

    always_ff @(negedge clk_cmp_en or negedge rst_n)
        if (!rst_n) cmp_en <= 1'b0;
        else        cmp_en <= !busy && (at[4] || at[2] && comp) || at[7];

    // Calibration conversion in progress: its step (P6, N6, P7, N7, D1P, D1N), whether it is the step's
    // measurement X or the reference R, and its pair within the step. The pair's index sets the dither: the
    // P side's unit (half a LSB) and quarter cell, and k LSB on bits 4 to 0 of the side not measured, so
    // that the low bits' code widths average out over 32 codes.
    localparam int CAL_STEPS = 6;

    wire [2:0] cal_step     = cal_count[CAL_COUNT_BITS-1 -: 3];
    wire       cal_ref      = cal_count[0];
    wire [6:0] cal_pair     = 7'(cal_count[CAL_REPEAT_LOG2:1]);
    wire       cal_step_end = cal_ref && (cal_count[CAL_REPEAT_LOG2:1] == '1);
    wire       cal_unit     = cal_pair[0];
    wire       cal_quarter  = cal_pair[1];
    wire [4:0] cal_ruler    = cal_pair[6:2];

    // Configurations A (track, from the fall of cycle 0) and B (after sampling, from the fall of cycle 4),
    // bottom-plate levels. R keeps the reset state apart from the dither, so X - R is B - A of X alone.
    function automatic logic [9:0] cal_config(input logic [2:0] step, input logic reference, input logic side_n,
                                              input logic after, input logic [4:0] ruler);
        logic [9:0] word = DAC_RST;
        logic       ruler_side_n = !(step == 3'd1 || step == 3'd3);
        if (!reference)
            case (step)
                3'd0: if (!side_n) word = after ? DAC_RST | 10'h040 : DAC_RST | 10'h03f;
                3'd1: if (side_n)  word = after ? DAC_RST | 10'h040 : DAC_RST | 10'h03f;
                3'd2: if (!side_n) word = after ? DAC_RST | 10'h080 : DAC_RST | 10'h07f;
                3'd3: if (side_n)  word = after ? DAC_RST | 10'h080 : DAC_RST | 10'h07f;
                3'd4: if (!side_n) word = after ? DAC_RST : 10'b00_1000_0000;
                      else         word = after ? 10'b10_1000_0000 : 10'b11_0000_0000;
                3'd5: if (!side_n) word = after ? 10'b11_0000_0000 : 10'b10_1000_0000;
                      else         word = after ? 10'b00_1000_0000 : DAC_RST;
                default: ;
            endcase
        if (!after && side_n == ruler_side_n)
            word[4:0] = ruler;
        return word;
    endfunction

    wire       cal_set   = busy && (at[0] || at[4]);
    wire       preset_on = comp && !busy;
    wire [9:0] cal_bp   = cal_config(cal_step, cal_ref, 1'b0, at[4], cal_ruler);
    wire [9:0] cal_bn   = cal_config(cal_step, cal_ref, 1'b1, at[4], cal_ruler);

    // DAC words (falling edge). Each group is clocked at its pre-set, its reset after sampling, its decision
    // and the reset in cycle 15, so that its next value needs no hold term. A calibration conversion loads A
    // in cycle 0 and B in cycle 4 instead of the pre-set and its reset, and skips decisions 1 to 3.
    logic [9:8] bp_msb, bn_msb;
    logic [7:0] bp_low, bn_low;
    logic       bpu, bnu;
    logic       p;

    wire [9:0] bp = {bp_msb, bp_low};
    wire [9:0] bn = {bn_msb, bn_low};

    // MSB halves: pre-set and its reset in x1.5, decision 1, reset. Bit 9 is held inverted so that its flop
    // resets to 0: a flop with a set is slower to its output, and the MSB outputs have the least slack at
    // the slow corner.
    localparam logic [9:8] MSB_FLIP = 2'b10;

    logic       clk_msb;
    logic [9:8] bp_msb_q, bn_msb_q;

    assign bp_msb = bp_msb_q ^ MSB_FLIP;
    assign bn_msb = bn_msb_q ^ MSB_FLIP;

    outsar_clock_gate gate_msb (.CLK(CLK),
                                .EN(preset_on && (at[3] || at[4]) || cal_set || at[5] && !busy || at[15]),
                                .GCLK(clk_msb));

    always_ff @(negedge clk_msb or negedge rst_n)
        if (!rst_n) begin
            bp_msb_q <= DAC_RST[9:8] ^ MSB_FLIP;
            bn_msb_q <= DAC_RST[9:8] ^ MSB_FLIP;
        end else if (cal_set) begin
            bp_msb_q <= cal_bp[9:8] ^ MSB_FLIP;
            bn_msb_q <= cal_bn[9:8] ^ MSB_FLIP;
        end else if (at[3]) begin
            bp_msb_q <= {2{CMPP}} ^ MSB_FLIP;
            bn_msb_q <= {2{!CMPP}} ^ MSB_FLIP;
        end else if (at[5]) begin
            bp_msb_q <= {2{!CMPP}} ^ MSB_FLIP;
            bn_msb_q <= {2{CMPP}} ^ MSB_FLIP;
        end else begin
            bp_msb_q <= DAC_RST[9:8] ^ MSB_FLIP;
            bn_msb_q <= DAC_RST[9:8] ^ MSB_FLIP;
        end

    // Bits 7 to 0, one gate a pair: decision 2 to 9 raises the bit of the side below, cycle 15 clears
    // both. Bits 4 and 3 are also pre-set and reset in x1.5.
    for (genvar i = 0; i < 8; i++) begin : bit_pair
        localparam int DECISION = 13 - i;
        localparam bit PRESET   = (i == 4) || (i == 3);
        localparam bit SKIPPED  = (i >= 6);

        logic gclk;
        logic bp_q, bn_q;

        outsar_clock_gate gate (.CLK(CLK),
                                .EN(at[DECISION] && !(SKIPPED && busy) || at[15]
                                    || PRESET && preset_on && (at[3] || at[4]) || cal_set),
                                .GCLK(gclk));

        always_ff @(negedge gclk or negedge rst_n)
            if (!rst_n) begin
                bp_q <= 1'b0;
                bn_q <= 1'b0;
            end else if (cal_set) begin
                bp_q <= cal_bp[i];
                bn_q <= cal_bn[i];
            end else if (PRESET && at[3]) begin
                bp_q <= CMPP;
                bn_q <= !CMPP;
            end else if (at[DECISION]) begin
                bp_q <= !CMPP;
                bn_q <= CMPP;
            end else begin
                bp_q <= 1'b0;
                bn_q <= 1'b0;
            end

        assign bp_low[i] = bp_q;
        assign bn_low[i] = bn_q;
    end

    // Units, quarter cell and polarity: pre-set and reset after sampling. In x1 the P side's unit alone is
    // pre-set, in x1.5 the unit of the side the polarity picks. In calibration the P side's unit and
    // quarter cell are the dither, set from cycle 0 in some pairs.
    logic clk_unit;
    logic bpq;

    outsar_clock_gate gate_unit (.CLK(CLK), .EN(!busy && at[3] || at[4] || busy && at[0]), .GCLK(clk_unit));

    always_ff @(negedge clk_unit or negedge rst_n)
        if (!rst_n) begin
            bpu <= 1'b0;
            bnu <= 1'b0;
            bpq <= 1'b0;
            p   <= 1'b0;
        end else if (busy) begin
            bpu <= at[0] && cal_unit;
            bnu <= 1'b0;
            bpq <= at[0] && cal_quarter;
            p   <= 1'b0;
        end else if (at[3]) begin
            bpu <= !comp || CMPP;
            bnu <= comp && !CMPP;
            p   <= comp && CMPP;
        end else begin
            bpu <= 1'b0;
            bnu <= 1'b0;
        end

    // Copy of the decisions for the arithmetic, loaded with decision 10 (which switches nothing), so that
    // the arithmetic switches once a conversion. A positive decision raises the N side, so decisions 1 to 9
    // are read from BN[9] and BN[7:0].
    logic [9:0] copy_c;
    logic       clk_copy;

    outsar_clock_gate gate_copy (.CLK(CLK), .EN(at[14]), .GCLK(clk_copy));

    always_ff @(negedge clk_copy or negedge rst_n)
        if (!rst_n) copy_c <= '0;
        else        copy_c <= {bn[9], bn[7:0], CMPP};

    // Head of the conversion for the calibration's correction: decisions 1 to 3, the polarity and the range,
    // loaded at the rise that starts cycle 8, so that the correction's product settles over seven cycles
    logic [2:0] head_d;
    logic       head_p, head_comp;
    logic       clk_head;

    outsar_clock_gate gate_head (.CLK(CLK), .EN(at[7]), .GCLK(clk_head));

    always_ff @(posedge clk_head or negedge rst_n)
        if (!rst_n) begin
            head_d    <= '0;
            head_p    <= 1'b0;
            head_comp <= 1'b1;
        end else begin
            head_d    <= {bn[9], bn[7], bn[6]};
            head_p    <= p;
            head_comp <= comp;
        end

    // Calibration: accumulator, counters and words (rising edge that starts cycle 15 of every calibration
    // conversion). The accumulator sums c7(X) - c7(R) over a step's pairs; c7 = {BN[5:0], decision 10} is
    // in the copy register. At the step's last R conversion its word is written, in 1/256 LSB, signed.
    localparam int WORD_FRAC = 8;
    localparam int WORD_BITS = 12;
    localparam int ACC_BITS  = CAL_REPEAT_LOG2 + 9;

    typedef logic signed [WORD_BITS-1:0] word_t;

    logic signed [ACC_BITS-1:0] acc;
    logic                       clk_cal;
    word_t                      e_p6, e_n6, e_p7, e_n7, e1p, e1n;

    wire signed [ACC_BITS-1:0] c7      = ACC_BITS'(copy_c[6:0]);
    wire signed [ACC_BITS-1:0] acc_new = cal_ref ? acc - c7 : acc + c7;

    outsar_clock_gate gate_cal (.CLK(CLK), .EN(busy && at[14]), .GCLK(clk_cal));

    always_ff @(posedge clk_cal or negedge rst_n)
        if (!rst_n) begin
            acc       <= '0;
            cal_count <= '0;
        end else begin
            acc       <= cal_step_end ? '0 : acc_new;
            cal_count <= (cal_step_end && cal_step == 3'(CAL_STEPS - 1)) ? '0 : cal_count + 1'b1;
        end

    // the step's difference in 1/256 LSB, s acc 256 / REPEAT rounded half up, with s = -1 for an N-side bit
    localparam int SUM_BITS = ACC_BITS + WORD_FRAC + 2;

    typedef logic signed [SUM_BITS-1:0] sum_t;

    localparam sum_t ONE_LSB = sum_t'(1) <<< WORD_FRAC;

    wire  negative = (cal_step == 3'd1) || (cal_step == 3'd3);
    sum_t signed_acc, difference, word_sum;

    always_comb begin
        signed_acc = negative ? -sum_t'(acc_new) : sum_t'(acc_new);
        if (CAL_REPEAT_LOG2 <= WORD_FRAC)
            difference = signed_acc <<< (WORD_FRAC - CAL_REPEAT_LOG2);
        else
            difference = (signed_acc + (sum_t'(1) <<< (CAL_REPEAT_LOG2 - WORD_FRAC - 1)))
                         >>> (CAL_REPEAT_LOG2 - WORD_FRAC);

        case (cal_step)
            3'd0:    word_sum = difference - ONE_LSB;
            3'd1:    word_sum = difference - ONE_LSB;
            3'd2:    word_sum = difference - ONE_LSB + sum_t'(e_p6);
            3'd3:    word_sum = difference - ONE_LSB + sum_t'(e_n6);
            default: word_sum = difference + sum_t'(e_p7) + sum_t'(e_n7);
        endcase
    end

    localparam sum_t WORD_MAX = sum_t'((1 <<< (WORD_BITS - 1)) - 1);
    localparam sum_t WORD_MIN = -WORD_MAX - sum_t'(1);

    wire word_t word_new = (word_sum > WORD_MAX) ? word_t'(WORD_MAX) :
                           (word_sum < WORD_MIN) ? word_t'(WORD_MIN) : word_t'(word_sum);

    // one gate a word, open only at the end of its own step
    word_t words [CAL_STEPS];

    for (genvar step = 0; step < CAL_STEPS; step++) begin : cal_word
        logic  gclk;
        word_t word_q;

        outsar_clock_gate gate (.CLK(CLK), .EN(busy && at[14] && cal_step_end && cal_step == 3'(step)),
                                .GCLK(gclk));

        always_ff @(posedge gclk or negedge rst_n)
            if (!rst_n) word_q <= '0;
            else        word_q <= word_new;

        assign words[step] = word_q;
    end

    assign e_p6 = words[0];
    assign e_n6 = words[1];
    assign e_p7 = words[2];
    assign e_n7 = words[3];
    assign e1p  = words[4];
    assign e1n  = words[5];

    // Output code: D = 768 + G x and DF = 1536 + 2 G x, rounded half up, where x is the middle of the held
    // input's raw bin plus the calibration's correction. In 1/256 LSB, 256 x = 128 (2 c + shift) + corr, with
    // shift = -1023 + the range shift in half LSBs, and G = GAIN_Q / 2^15, so with GAIN_C = 2^15 - GAIN_Q
    //     D  = 768 + c + floor((T - 2^8 GAIN_C c) / 2^23),   T = 2^7 GAIN_Q shift + GAIN_Q corr + 2^22
    // and DF the same with 2c, 2^22 and T - 2^21. T depends on the head register and the words alone, so
    // its product has from cycle 8 to settle; its top bits add to c and its low bits meet GAIN_C c, the only
    // product after decision 10, in a difference of a few bits as in release 4's arithmetic.
    localparam int GAIN_C     = (1 << GAIN_FRAC) - GAIN_Q;
    localparam int CORR_BITS  = WORD_BITS + 3;
    localparam int T_BITS     = 38;
    localparam int SCALE      = GAIN_FRAC + WORD_FRAC;

    typedef logic signed [T_BITS-1:0] t_t;

    // the range's share of T, one constant a range and polarity, so that no product follows the head's p
    function automatic t_t shift_term(input int shift);
        return t_t'(GAIN_Q) * (t_t'(shift) - t_t'(1023)) * t_t'(1 << (WORD_FRAC - 1)) + (t_t'(1) <<< (SCALE - 1));
    endfunction

    logic signed [CORR_BITS-1:0] correction;
    t_t                          shift_part;

    always_comb begin
        if (!head_comp)  shift_part = shift_term(SHIFT2_X1);
        else if (head_p) shift_part = shift_term(SHIFT2);
        else             shift_part = shift_term(-SHIFT2);

        correction = (head_d[2] ? CORR_BITS'(e1p)  : -CORR_BITS'(e1n))
                   + (head_d[1] ? CORR_BITS'(e_n7) : -CORR_BITS'(e_p7))
                   + (head_d[0] ? CORR_BITS'(e_n6) : -CORR_BITS'(e_p6));
        if (head_comp)
            correction += head_p ? CORR_BITS'(e1n) : -CORR_BITS'(e1p);
    end

    wire t_t t_coarse = shift_part + t_t'(GAIN_Q) * t_t'(correction);
    wire t_t t_fine   = t_coarse - (t_t'(1) <<< (SCALE - 2));

    // top bits with the constant, and the low bits above 2^8 (below it no bit meets 2^8 GAIN_C c)
    wire signed [13:0] base      = 14'sd768 + 14'(t_coarse >>> SCALE);
    wire signed [13:0] base_fine = 14'sd1536 + 14'(t_fine >>> (SCALE - 1));
    wire        [14:0] low       = t_coarse[SCALE-1:WORD_FRAC];
    wire        [13:0] low_fine  = t_fine[SCALE-2:WORD_FRAC];

    wire        [18:0] c_scaled  = 19'(GAIN_C) * 19'(copy_c);
    wire signed [19:0] gap       = 20'(low) - 20'(c_scaled);
    wire signed [19:0] gap_fine  = 20'(low_fine) - 20'(c_scaled);
    wire signed [5:0]  q         = 6'(gap >>> GAIN_FRAC);
    wire signed [5:0]  q_fine    = 6'(gap_fine >>> (GAIN_FRAC - 1));
    wire signed [13:0] y         = base + 14'(copy_c) + 14'(q);
    wire signed [13:0] y_fine    = base_fine + 14'({copy_c, 1'b0}) + 14'(q_fine);

    // x1.5 saturation before scaling; in x1 the ends are the arithmetic's own values
    wire sat_lo = head_comp && !head_p && (copy_c == 10'd0);
    wire sat_hi = head_comp &&  head_p && (copy_c == 10'd1023);

    logic [10:0] d_new;
    logic [11:0] df_new;

    always_comb begin
        if      (sat_lo)                d_new = '0;
        else if (sat_hi)                d_new = D_MAX;
        else if (y < 0)                 d_new = '0;
        else if (y > 14'(D_MAX))        d_new = D_MAX;
        else                            d_new = y[10:0];

        if      (sat_lo)                df_new = '0;
        else if (sat_hi)                df_new = DF_MAX;
        else if (y_fine < 0)            df_new = '0;
        else if (y_fine > 14'(DF_MAX))  df_new = DF_MAX;
        else                            df_new = y_fine[11:0];
    end

    // D and DF (rising edge that starts cycle 15, from the second conversion after reset, not in calibration)
    logic [10:0] d_q;
    logic [11:0] df_q;
    logic        clk_code;

    outsar_clock_gate gate_code (.CLK(CLK), .EN(at[14] && !first && !busy), .GCLK(clk_code));

    always_ff @(posedge clk_code or negedge rst_n)
        if (!rst_n) begin
            d_q  <= '0;
            df_q <= '0;
        end else begin
            d_q  <= d_new;
            df_q <= df_new;
        end

    // outputs, forced to their reset values while rst_n is low
    assign SMP    = smp_q & rst_n;
    assign CMPCLK = CLK & cmp_en & rst_n;
    assign VALID  = valid_q & rst_n;
    assign BUSY   = busy & rst_n;
    assign D      = d_q & {11{rst_n}};
    assign DF     = df_q & {12{rst_n}};
    assign DP     = rst_n ? ~bp : ~DAC_RST;
    assign DN     = rst_n ? ~bn : ~DAC_RST;
    assign DPU    = rst_n ? ~bpu : 1'b1;
    assign DPQ    = rst_n ? ~bpq : 1'b1;
    assign DNU    = rst_n ? ~bnu : 1'b1;

endmodule

// Clock gate: an OR of CLK and the inverted enable, which idles high. It needs no latch because every enable
// comes from rising-edge registers, so it settles while CLK is high, where it cannot reach the output, and is
// steady while CLK is low. Enabled in cycle k, it passes the fall of cycle k and the rise that starts k+1,
// which serves both the falling-edge and the rising-edge registers.
// Synthesis gets the kit's cell, so that each gate stays one cell with CLK on one input, where the flow's
// gating checks find it; the simulators get the same function in plain RTL. The module is kept in this file
// so that every file list of the logic stays one file.
/* verilator lint_off DECLFILENAME */
module outsar_clock_gate (
    input  logic CLK,
    input  logic EN,
    output logic GCLK
);
    wire stop = !EN;
`ifdef SYNTHESIS
    sky130_fd_sc_hd__or2_1 gate (.A(CLK), .B(stop), .X(GCLK));
`else
    assign GCLK = CLK | stop;
`endif
endmodule
/* verilator lint_on DECLFILENAME */
