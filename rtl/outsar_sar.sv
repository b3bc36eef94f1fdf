// outsar_sar: SAR logic of the Outsar 10.5-bit, 1 MS/s differential SAR ADC with MSB compensation.
//
// Synchronous to CLK (16 MHz), 16 cycles k = 0..15 a conversion. DAC states are written in bottom-plate
// levels BP/BN (1 = VREFP); the DAC drivers invert, so the outputs are DP = ~BP, DN = ~BN (review R1).
// Array bit order per side: [9] MSBH 256u, [8] MSBL 256u, [7:0] 256u, 128u, ..., 2u; a 1u shift unit
// (BPU/BNU) moves only with the pre-set.
//
//   k        phase     what the logic does
//   0..3     track     SMP = 1; both sides at the reset state (1,0), lower bits 0
//   3 rise   polarity  CMPCLK high: the comparator sees the tracking top plates
//   3 fall   pre-set   p = CMPP; p = 1: BP[8] = 1, BP[4:3] = 11, BPU = 1, BN[9] = 0;
//                      p = 0: BP[9] = 0, BN[8] = 1, BN[4:3] = 11, BNU = 1
//   4 rise   sample    SMP = 0
//   4 fall   reset     both sides back to (1,0), lower bits and units 0: held input shifted by
//                      -(256 + 24.5) LSB (p = 1) or +(256 + 24.5) LSB (p = 0)
//   5..14    convert   CMPCLK = CLK (high half of the cycle); on the falling edge the decision is captured
//                      and the DAC switched: decision 1 (k = 5) positive: P -> (0,0), N -> (1,1), negative
//                      the reverse; decisions 2..9 (k = 6..13) set bit 13-k of N (positive) or of P
//                      (negative); decision 10 (k = 14) switches nothing
//   15       output    D and VALID change at the rising edge; the DAC returns to its reset state on the
//                      falling edge of cycle 15
//
// Clocking: rising-edge flops hold the cycle count, SMP, D and VALID; falling-edge flops hold the captured
// decisions, the DAC state and the comparator-clock enable. CMPCLK = CLK & cmp_en, where cmp_en comes from a
// falling-edge flop: it changes only while CLK is low, so the AND cannot glitch (no latch needed).
// CMPP/CMPN come from the comparator's SR output latch, which holds the last decision through the
// comparator's reset, so capturing on the falling edge that ends CMPCLK is safe (review R8). Only CMPP is
// used for decisions; CMPN is its complement from the latch and is left unused.
//
// Reset: RST_N asserts asynchronously and releases synchronously (two-flop synchroniser on the rising
// edge). While reset: SMP = 0, CMPCLK = 0, DAC at its reset state (DP = ~BP), VALID = 0, D = 0. The first
// conversion starts (SMP rises) at the third rising CLK edge after RST_N goes high (two edges through the
// synchroniser, then cycle 0). The first conversion after reset is not flagged VALID (its boost capacitors
// may start empty, review R6); D holds the last valid code and changes only at the start of a valid
// cycle 15.
`timescale 1ns/1ps
module outsar_sar (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CMPP,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic        CMPN,       // complement of CMPP from the SR latch, unused
    /* verilator lint_on UNUSEDSIGNAL */
    output logic        SMP,
    output logic        CMPCLK,
    output logic [9:0]  DP,
    output logic        DPU,
    output logic [9:0]  DN,
    output logic        DNU,
    output logic [10:0] D,
    output logic        VALID
);

    // Digital gain G = alpha = C_T / (C_T + Cp), in Q1.15.
    // Cp (top plate to fixed nodes while holding) scales every DAC step and the shift by alpha while the
    // sampled input is not, so the raw code is too large by 1/alpha and G = alpha restores it.
    // GAIN_Q is the middle of the extracted alphas (cp bench, drawn core, C_T = 8.0 pF): 0.99098 with ss
    // transistors and low MIM, 0.99394 with ff transistors and high MIM, 0.99271 at tt. Their middle,
    // 0.99246, leaves every corner and crossing within 1.13 LSB at +-0.88 V, where the tt value would leave
    // 1.31 LSB at the low-MIM crossing. GAIN_Q = round(0.99246 * 2^15) = 32521.
    localparam int GAIN_FRAC = 15;
    localparam int GAIN_Q    = 32521;
    localparam int GAIN_C    = (1 << GAIN_FRAC) - GAIN_Q;   // 247

    // Range shift in half LSBs: the MSB half (512), bits 4 and 3 (48) and the unit (1). It must be odd, so
    // that the thresholds sit half a LSB off zero and the doubled codes of G < 1 stay away from mid-scale.
    localparam int SHIFT2   = 561;
    localparam int MID_POS  = (1023 - SHIFT2) / 2;                  // 231
    localparam int MID_NEG  = (1023 + SHIFT2) / 2;                  // 792

    localparam logic [9:0]  DAC_RST = 10'b10_0000_0000;  // MSBH = 1, MSBL = 0, lower bits 0 (BP/BN)
    localparam logic [10:0] D_MAX   = 11'd1535;

    // ---- reset: asynchronous assert, synchronous release ----
    logic [1:0] rst_sync;
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    // RST_N also acts directly, so an RST_N that is low from time 0 (no falling edge) still holds the
    // outputs at their reset values (below); the flops take their reset values at the first CLK edge.
    wire rst_n = rst_sync[1] & RST_N;

    // ---- rising edge: cycle count, SMP, D, VALID ----
    logic [3:0] k;          // cycle of the conversion; 15 while in reset so that the first edge starts k = 0
    logic       first;      // the first conversion after reset is not flagged VALID
    logic [9:0] c;          // the ten decisions, decision 1 in c[9]
    logic       p;          // polarity decision
    logic [10:0] d_new, d_q;
    logic       smp_q, valid_q;

    wire [3:0] k_next = k + 4'd1;

    always_ff @(posedge CLK or negedge rst_n)
        if (!rst_n) begin
            k       <= 4'd15;
            smp_q   <= 1'b0;
            valid_q <= 1'b0;
            d_q     <= '0;
            first   <= 1'b1;
        end else begin
            k       <= k_next;
            smp_q   <= (k_next <= 4'd3);            // high for cycles 0..3
            valid_q <= (k == 4'd14) && !first;      // high for cycle 15 of every conversion but the first
            if (k == 4'd14) begin
                first   <= 1'b0;
                if (!first) d_q <= d_new;           // D changes at the start of cycle 15, holds otherwise
            end
        end

    // ---- falling edge: comparator-clock enable, decisions, DAC ----
    logic       cmp_en;
    logic [9:0] bp, bn;
    logic       bpu, bnu;     // shift units, 1 only during the pre-set

    always_ff @(negedge CLK or negedge rst_n)
        if (!rst_n) begin
            cmp_en <= 1'b0;
            p      <= 1'b0;
            c      <= '0;
            bp     <= DAC_RST;
            bn     <= DAC_RST;
            bpu    <= 1'b0;
            bnu    <= 1'b0;
        end else begin
            // enable for the next cycle: polarity in cycle 3, decisions in cycles 5..14
            cmp_en <= (k == 4'd2) || ((k >= 4'd4) && (k <= 4'd13));
            case (k)
                4'd3: begin                                 // pre-set from the polarity
                    p <= CMPP;
                    if (CMPP) begin bp[8] <= 1'b1; bp[4:3] <= 2'b11; bpu <= 1'b1; bn[9] <= 1'b0; end
                    else      begin bp[9] <= 1'b0; bn[8] <= 1'b1; bn[4:3] <= 2'b11; bnu <= 1'b1; end
                end
                4'd4: begin                                 // reset after sampling: the range shift
                    bp  <= DAC_RST;
                    bn  <= DAC_RST;
                    bpu <= 1'b0;
                    bnu <= 1'b0;
                end
                4'd5: begin                                 // decision 1: +-Vref/2 with the MSB halves
                    c[9] <= CMPP;
                    if (CMPP) begin bp[9:8] <= 2'b00; bn[9:8] <= 2'b11; end
                    else      begin bp[9:8] <= 2'b11; bn[9:8] <= 2'b00; end
                end
                4'd6, 4'd7, 4'd8, 4'd9, 4'd10, 4'd11, 4'd12, 4'd13: begin   // decisions 2..9: bits 7..0
                    c[4'd14 - k] <= CMPP;
                    if (CMPP) bn[4'd13 - k] <= 1'b1;
                    else      bp[4'd13 - k] <= 1'b1;
                end
                4'd14: c[0] <= CMPP;                        // decision 10: no switching
                default: begin                              // 15 (back to reset), 0..2 (track)
                    bp  <= DAC_RST;
                    bn  <= DAC_RST;
                    bpu <= 1'b0;
                    bnu <= 1'b0;
                end
            endcase
        end

    // Outputs. rst_n also forces them to their reset values combinationally: the flops already hold those
    // values in reset, so this changes nothing in operation, but the outputs are defined from the moment
    // RST_N is low, before any edge (a simulator may start with RST_N low and give no reset edge).
    // CMPCLK: cmp_en changes only while CLK is low, so CLK & cmp_en cannot glitch; rst_n rises only while
    // cmp_en is 0, and a falling rst_n (asynchronous reset) may only cut a CMPCLK pulse short.
    assign SMP    = smp_q & rst_n;
    assign CMPCLK = CLK & cmp_en & rst_n;
    assign VALID  = valid_q & rst_n;
    assign D      = d_q & {11{rst_n}};
    assign DP     = rst_n ? ~bp : ~DAC_RST;
    assign DN     = rst_n ? ~bn : ~DAC_RST;
    assign DPU    = rst_n ? ~bpu : 1'b1;
    assign DNU    = rst_n ? ~bnu : 1'b1;

    // ---- output code: D = 768 + G m, rounded, saturation detected before scaling ----
    // The held input lies in [c - 512 + (2p - 1) SHIFT2/2, that + 1) LSB/alpha, and the middle of that bin
    // is an integer, m = c - MID_POS (p = 1) or c - MID_NEG (p = 0). Then G m = m - m GAIN_C / 2^15, and
    // rounding half up gives D = 768 + m + floor((2^14 - m GAIN_C) / 2^15): only the small product is built.
    wire signed [11:0] m    = $signed({2'b00, c}) - (p ? 12'(MID_POS) : 12'(MID_NEG));  // -792..792
    wire signed [23:0] corr = 24'sd16384 - m * $signed(24'(GAIN_C));
    wire signed [13:0] y    = 14'sd768 + 14'(m) + 14'(corr >>> GAIN_FRAC);
    wire               sat_lo = !p && (c == 10'd0);       // below the range: saturate before scaling
    wire               sat_hi =  p && (c == 10'd1023);    // above the range

    assign d_new = sat_lo          ? 11'd0 :
                   sat_hi          ? D_MAX :
                   (y < 0)         ? 11'd0 :
                   (y > 14'sd1535) ? D_MAX : y[10:0];

endmodule
