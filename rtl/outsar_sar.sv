// SAR logic of the Outsar ADC. Each conversion takes 16 CLK cycles: four of tracking with a shift pre-set on one
// side, the reset of that shift after sampling, ten comparisons, and the output cycle. In x1.5 (COMP_EN high)
// the shift is the MSB half and more, on the side a polarity comparison picks; in x1 it is the P side's unit.
// D and DF are the raw code scaled by the fixed digital gain G, rounded to a LSB and to half a LSB. Apart from
// the counter, the reset synchroniser and the comparator enable, each register group is clocked through a
// gate only in the cycles where one of its bits can change.
`timescale 1ns/1ps
module outsar_sar (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        COMP_EN,
    input  logic        CMPP,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic        CMPN,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic        SMP,
    output logic        CMPCLK,
    output logic [9:0]  DP,
    output logic        DPU,
    output logic [9:0]  DN,
    output logic        DNU,
    output logic [10:0] D,
    output logic [11:0] DF,
    output logic        VALID
);

    // Digital gain G = C_B / (C_T + Cp) in Q1.15, where C_B = 1024 units is the array less the shift unit.
    // Cp scales every DAC step and the shift but not the sampled input. G is the middle of the extracted
    // values over the corners and crossings (0.99001 to 0.99297).
    localparam int GAIN_FRAC = 15;
    localparam int GAIN_Q    = 32489;
    localparam int GAIN_C    = (1 << GAIN_FRAC) - GAIN_Q;

    // Range shift in half LSBs: MSB half (512), bits 4 and 3 (48) and the unit (1). It is odd on purpose,
    // so that no threshold sits at zero and the doubled codes of G < 1 stay away from mid-scale. In x1 the
    // unit alone gives the same half LSB.
    localparam int SHIFT2    = 561;
    localparam int SHIFT2_X1 = 1;

    localparam logic [9:0]  DAC_RST = 10'b10_0000_0000;
    localparam logic [10:0] D_MAX   = 11'd1535;
    localparam logic [11:0] DF_MAX  = 12'd3070;

    // reset synchroniser
    logic [1:0] rst_sync;
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    // RST_N also acts directly, so that outputs are defined when RST_N is low from time 0 with no edge
    wire rst_n = rst_sync[1] & RST_N;

    // cycle counter
    logic [3:0] k;
    wire  [3:0] k_next = k + 4'd1;

    always_ff @(posedge CLK or negedge rst_n)
        if (!rst_n) k <= 4'd15;
        else        k <= k_next;

    // Clock gates and the cycles whose edge each passes. A rising-edge group is enabled in the cycle before
    // its edge. A falling-edge group is enabled in the high half of the same cycle, so its gate must pass
    // the falling edge (OR type, latch open while CLK is high).
    logic first;
    logic clk_sequence, clk_code, clk_msb, clk_upper, clk_middle, clk_lower, clk_copy;

    wire enable_sequence = (k == 4'd3) || (k >= 4'd14);
    wire enable_code     = (k == 4'd14) && !first;
    wire enable_msb      = (k >= 4'd3) && (k <= 4'd5) || (k == 4'd15);
    wire enable_upper    = (k >= 4'd6) && (k <= 4'd8) || (k == 4'd15);
    wire enable_middle   = (k == 4'd3) || (k == 4'd4) || (k == 4'd9) || (k == 4'd10) || (k == 4'd15);
    wire enable_lower    = (k >= 4'd11) && (k <= 4'd13) || (k == 4'd15);
    wire enable_copy     = (k == 4'd14);

    outsar_clock_gate gate_sequence (.CLK(CLK), .EN(enable_sequence), .GCLK(clk_sequence));
    outsar_clock_gate gate_code     (.CLK(CLK), .EN(enable_code),     .GCLK(clk_code));

    outsar_clock_gate #(.FALLING(1'b1)) gate_msb    (.CLK(CLK), .EN(enable_msb),    .GCLK(clk_msb));
    outsar_clock_gate #(.FALLING(1'b1)) gate_upper  (.CLK(CLK), .EN(enable_upper),  .GCLK(clk_upper));
    outsar_clock_gate #(.FALLING(1'b1)) gate_middle (.CLK(CLK), .EN(enable_middle), .GCLK(clk_middle));
    outsar_clock_gate #(.FALLING(1'b1)) gate_lower  (.CLK(CLK), .EN(enable_lower),  .GCLK(clk_lower));
    outsar_clock_gate #(.FALLING(1'b1)) gate_copy   (.CLK(CLK), .EN(enable_copy),   .GCLK(clk_copy));

    // SMP, VALID, range (rising edge, cycles 3, 14 and 15)
    logic comp;
    logic smp_q, valid_q;

    always_ff @(posedge clk_sequence or negedge rst_n)
        if (!rst_n) begin
            smp_q   <= 1'b0;
            valid_q <= 1'b0;
            first   <= 1'b1;
            comp    <= 1'b1;
        end else begin
            smp_q   <= (k_next <= 4'd3);
            valid_q <= (k == 4'd14) && !first;
            if (k == 4'd14) first <= 1'b0;
            if (k == 4'd15) comp <= COMP_EN;
        end

    // comparator enable (falling edge, every cycle)
    logic cmp_en;

    always_ff @(negedge CLK or negedge rst_n)
        if (!rst_n) cmp_en <= 1'b0;
        else        cmp_en <= ((k == 4'd2) && comp) || ((k >= 4'd4) && (k <= 4'd13));

    // DAC words (falling edge)
    logic [9:8] bp_msb, bn_msb;
    logic [7:5] bp_upper, bn_upper;
    logic [4:3] bp_middle, bn_middle;
    logic [2:0] bp_lower, bn_lower;
    logic       bpu, bnu;
    logic       p;

    wire [9:0] bp = {bp_msb, bp_upper, bp_middle, bp_lower};
    wire [9:0] bn = {bn_msb, bn_upper, bn_middle, bn_lower};

    // MSB halves, the units and the polarity: pre-set, reset after sampling, decision 1, reset
    always_ff @(negedge clk_msb or negedge rst_n)
        if (!rst_n) begin
            bp_msb <= DAC_RST[9:8];
            bn_msb <= DAC_RST[9:8];
            bpu    <= 1'b0;
            bnu    <= 1'b0;
            p      <= 1'b0;
        end else
            case (k)
                // pre-set: the P side's unit alone in x1, the side the polarity picks in x1.5
                4'd3: begin
                    p <= comp & CMPP;
                    if (!comp)     bpu <= 1'b1;
                    else if (CMPP) begin bp_msb[8] <= 1'b1; bpu <= 1'b1; bn_msb[9] <= 1'b0; end
                    else           begin bp_msb[9] <= 1'b0; bn_msb[8] <= 1'b1; bnu <= 1'b1; end
                end
                // decision 1 with both MSB halves
                4'd5:
                    if (CMPP) begin bp_msb <= 2'b00; bn_msb <= 2'b11; end
                    else      begin bp_msb <= 2'b11; bn_msb <= 2'b00; end
                // reset after sampling and after the conversion
                default: begin
                    bp_msb <= DAC_RST[9:8];
                    bn_msb <= DAC_RST[9:8];
                    bpu    <= 1'b0;
                    bnu    <= 1'b0;
                end
            endcase

    // bits 7 to 5: decisions 2 to 4, reset
    always_ff @(negedge clk_upper or negedge rst_n)
        if (!rst_n) begin
            bp_upper <= '0;
            bn_upper <= '0;
        end else if (k == 4'd15) begin
            bp_upper <= '0;
            bn_upper <= '0;
        end else
            for (int i = 5; i <= 7; i++)
                if (k == 4'(13 - i)) begin
                    if (CMPP) bn_upper[i] <= 1'b1;
                    else      bp_upper[i] <= 1'b1;
                end

    // bits 4 and 3: pre-set with the MSB half, reset after sampling, decisions 5 and 6, reset
    always_ff @(negedge clk_middle or negedge rst_n)
        if (!rst_n) begin
            bp_middle <= '0;
            bn_middle <= '0;
        end else
            case (k)
                4'd3:
                    if (comp) begin
                        if (CMPP) bp_middle <= 2'b11;
                        else      bn_middle <= 2'b11;
                    end
                4'd9:
                    if (CMPP) bn_middle[4] <= 1'b1;
                    else      bp_middle[4] <= 1'b1;
                4'd10:
                    if (CMPP) bn_middle[3] <= 1'b1;
                    else      bp_middle[3] <= 1'b1;
                default: begin
                    bp_middle <= '0;
                    bn_middle <= '0;
                end
            endcase

    // bits 2 to 0: decisions 7 to 9, reset
    always_ff @(negedge clk_lower or negedge rst_n)
        if (!rst_n) begin
            bp_lower <= '0;
            bn_lower <= '0;
        end else if (k == 4'd15) begin
            bp_lower <= '0;
            bn_lower <= '0;
        end else
            for (int i = 0; i <= 2; i++)
                if (k == 4'(13 - i)) begin
                    if (CMPP) bn_lower[i] <= 1'b1;
                    else      bp_lower[i] <= 1'b1;
                end

    // Copy of the decisions for the arithmetic, loaded with decision 10 (which switches nothing), so that
    // the arithmetic switches once a conversion. A positive decision raises the N side, so decisions 1 to 9
    // are read from BN[9] and BN[7:0].
    logic [9:0] copy_c;
    logic       copy_p, copy_comp;

    always_ff @(negedge clk_copy or negedge rst_n)
        if (!rst_n) begin
            copy_c    <= '0;
            copy_p    <= 1'b0;
            copy_comp <= 1'b1;
        end else begin
            copy_c    <= {bn[9], bn[7:0], CMPP};
            copy_p    <= p;
            copy_comp <= comp;
        end

    // Output code: D = 768 + G m2 / 2 and DF = 1536 + G m2, rounded half up. m2 is the middle of the held
    // input's bin in half LSBs. G m2 is formed as 2^15 m2 - GAIN_C m2 so that only a small product is built.
    wire signed [12:0] shift  = !copy_comp ? 13'(SHIFT2_X1) : (copy_p ? 13'(SHIFT2) : -13'(SHIFT2));
    wire signed [12:0] m2     = 13'($signed({3'b000, copy_c, 1'b0})) - 13'sd1023 + shift;
    wire signed [27:0] gm2    = (28'(m2) <<< GAIN_FRAC) - 28'(m2) * 28'(GAIN_C);
    wire signed [13:0] y      = 14'sd768 + 14'((gm2 + 28'sd32768) >>> (GAIN_FRAC + 1));
    wire signed [13:0] y_fine = 14'sd1536 + 14'((gm2 + 28'sd16384) >>> GAIN_FRAC);

    // x1.5 saturation before scaling; in x1 the ends are the arithmetic's own values
    wire sat_lo = copy_comp && !copy_p && (copy_c == 10'd0);
    wire sat_hi = copy_comp &&  copy_p && (copy_c == 10'd1023);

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

    // D and DF (rising edge that starts cycle 15, from the second conversion after reset)
    logic [10:0] d_q;
    logic [11:0] df_q;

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
    assign D      = d_q & {11{rst_n}};
    assign DF     = df_q & {12{rst_n}};
    assign DP     = rst_n ? ~bp : ~DAC_RST;
    assign DN     = rst_n ? ~bn : ~DAC_RST;
    assign DPU    = rst_n ? ~bpu : 1'b1;
    assign DNU    = rst_n ? ~bnu : 1'b1;

endmodule

// Clock gate. The latch holds EN through the half cycle that carries the gated edge: for rising-edge
// registers it is open while CLK is low and the gate is an AND, for falling-edge registers it is open while
// CLK is high and the gate is an OR, which idles high.
// Kept in this file so that every file list of the logic stays one file.
/* verilator lint_off DECLFILENAME */
module outsar_clock_gate #(
    parameter bit FALLING = 1'b0
) (
    input  logic CLK,
    input  logic EN,
    output logic GCLK
);
    logic enable;

    if (FALLING) begin : or_gate
        always_latch if (CLK) enable = EN;
        assign GCLK = CLK | !enable;
    end else begin : and_gate
        always_latch if (!CLK) enable = EN;
        assign GCLK = CLK & enable;
    end
endmodule
/* verilator lint_on DECLFILENAME */
