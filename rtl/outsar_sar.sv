// SAR logic of the Outsar ADC. Each conversion takes 16 CLK cycles: four of tracking with a shift pre-set on one
// side, the reset of that shift after sampling, ten comparisons, and the output cycle. In x1.5 (COMP_EN high)
// the shift is the MSB half and more, on the side a polarity comparison picks; in x1 it is the P side's unit.
// D and DF are the raw code scaled by the fixed digital gain G, rounded to a LSB and to half a LSB. Apart from
// the cycle counter, every register group is clocked through a gate only in the cycles where one of its
// bits can change.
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

    // SMP, VALID, range (rising edge, cycles 3, 14 and 15)
    logic first;
    logic comp;
    logic smp_q, valid_q;
    logic clk_sequence;

    outsar_clock_gate gate_sequence (.CLK(CLK), .EN(at[3] || at[14] || at[15]), .GCLK(clk_sequence));

    always_ff @(posedge clk_sequence or negedge rst_n)
        if (!rst_n) begin
            smp_q   <= 1'b0;
            valid_q <= 1'b0;
            first   <= 1'b1;
            comp    <= 1'b1;
        end else begin
            smp_q   <= at[15];
            valid_q <= at[14] && !first;
            if (at[14]) first <= 1'b0;
            if (at[15]) comp <= COMP_EN;
        end

    // comparator enable (falling edge, cycles 2, 3, 4 and 14)
    logic cmp_en;
    logic clk_cmp_en;

    outsar_clock_gate gate_cmp_en (.CLK(CLK), .EN(at[2] || at[3] || at[4] || at[14]),
                                   .GCLK(clk_cmp_en));

    always_ff @(negedge clk_cmp_en or negedge rst_n)
        if (!rst_n) cmp_en <= 1'b0;
        else        cmp_en <= at[4] || at[2] && comp;

    // DAC words (falling edge). Each group is clocked at its pre-set, its reset after sampling, its decision
    // and the reset in cycle 15, so that its next value needs no hold term.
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
                                .EN(comp && (at[3] || at[4]) || at[5] || at[15]),
                                .GCLK(clk_msb));

    always_ff @(negedge clk_msb or negedge rst_n)
        if (!rst_n) begin
            bp_msb_q <= DAC_RST[9:8] ^ MSB_FLIP;
            bn_msb_q <= DAC_RST[9:8] ^ MSB_FLIP;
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

        logic gclk;
        logic bp_q, bn_q;

        outsar_clock_gate gate (.CLK(CLK),
                                .EN(at[DECISION] || at[15] || PRESET && comp && (at[3] || at[4])),
                                .GCLK(gclk));

        always_ff @(negedge gclk or negedge rst_n)
            if (!rst_n) begin
                bp_q <= 1'b0;
                bn_q <= 1'b0;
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

    // Units and polarity: pre-set and reset after sampling. In x1 the P side's unit alone is pre-set, in
    // x1.5 the unit of the side the polarity picks.
    logic clk_unit;

    outsar_clock_gate gate_unit (.CLK(CLK), .EN(at[3] || at[4]), .GCLK(clk_unit));

    always_ff @(negedge clk_unit or negedge rst_n)
        if (!rst_n) begin
            bpu <= 1'b0;
            bnu <= 1'b0;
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
    logic       copy_p, copy_comp;
    logic       clk_copy;

    outsar_clock_gate gate_copy (.CLK(CLK), .EN(at[14]), .GCLK(clk_copy));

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
    // input's bin in half LSBs, 2 (c - middle). With G = 1 - GAIN_C / 2^15 each code is c plus a constant
    // plus a rounding term under 16, and both rounding terms are shifts of the top six bits of one unsigned
    // difference, scaled = bias - GAIN_C c. We keep the sums this narrow and unsigned because the glitches
    // of the full signed product were the largest share of the logic's power.
    localparam int MIDDLE_P   = (1023 - SHIFT2) / 2;
    localparam int MIDDLE_N   = (1023 + SHIFT2) / 2;
    localparam int MIDDLE_X1  = (1023 - SHIFT2_X1) / 2;
    localparam int ROUND_BIAS = 29;

    // ROUND_BIAS is 1 modulo 4, and large enough that q stays above 0 and below 2^6 over the x1.5 range
    if (2**13 * ROUND_BIAS < GAIN_C * (1023 - MIDDLE_P) ||
        2**13 * (ROUND_BIAS + 1) + GAIN_C * MIDDLE_N >= 2**19) begin : gain_range
        $error("GAIN_C %0d is out of the range of the output arithmetic", GAIN_C);
    end

    function automatic logic [18:0] bias(input int middle);
        return 19'(2**13 * (ROUND_BIAS + 1) + GAIN_C * middle);
    endfunction

    function automatic logic [13:0] offset(input int code, input int shift);
        return 14'(code - (ROUND_BIAS - 1) / shift);
    endfunction

    logic [18:0] scaled_bias;
    logic [13:0] d_offset, df_offset;

    always_comb
        if (!copy_comp) begin
            scaled_bias = bias(MIDDLE_X1);
            d_offset    = offset(768 - MIDDLE_X1, 4);
            df_offset   = offset(1536 - 2 * MIDDLE_X1, 2);
        end else if (copy_p) begin
            scaled_bias = bias(MIDDLE_P);
            d_offset    = offset(768 - MIDDLE_P, 4);
            df_offset   = offset(1536 - 2 * MIDDLE_P, 2);
        end else begin
            scaled_bias = bias(MIDDLE_N);
            d_offset    = offset(768 - MIDDLE_N, 4);
            df_offset   = offset(1536 - 2 * MIDDLE_N, 2);
        end

    wire        [5:0]  q      = 6'((scaled_bias - 19'(GAIN_C) * 19'(copy_c)) >> 13);
    wire        [4:0]  q_fine = 5'((q - 6'd1) >> 1);
    wire signed [13:0] y      = d_offset + 14'(copy_c) + 14'(q[5:2]);
    wire signed [13:0] y_fine = df_offset + 14'({copy_c, 1'b0}) + 14'(q_fine);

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
    logic        clk_code;

    outsar_clock_gate gate_code (.CLK(CLK), .EN(at[14] && !first), .GCLK(clk_code));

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
