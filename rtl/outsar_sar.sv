// SAR logic of the Outsar ADC. Each conversion takes 16 CLK cycles: four of tracking with a polarity
// comparison that pre-sets one MSB half, the reset of that half after sampling (the range shift), ten
// comparisons, and the output cycle. D is the raw code scaled by the fixed digital gain G, rounded and
// saturated. With COMP_EN low the pre-set and the shift are skipped and the converter is a plain x1 SAR.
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
    output logic        VALID
);

    // Digital gain G = C_B / (C_T + Cp) in Q1.15, where C_B = 1024 units is the array less the shift unit.
    // Cp scales every DAC step and the shift but not the sampled input. G is the middle of the extracted
    // values over the corners and crossings (0.99001 to 0.99297).
    localparam int GAIN_FRAC = 15;
    localparam int GAIN_Q    = 32489;
    localparam int GAIN_C    = (1 << GAIN_FRAC) - GAIN_Q;

    // Range shift in half LSBs: MSB half (512), bits 4 and 3 (48) and the unit (1). It is odd on purpose,
    // so that no threshold sits at zero and the doubled codes of G < 1 stay away from mid-scale.
    localparam int SHIFT2 = 561;

    localparam logic [9:0]  DAC_RST = 10'b10_0000_0000;
    localparam logic [10:0] D_MIN   = 11'd0;
    localparam logic [10:0] D_MAX   = 11'd1535;
    localparam logic [10:0] D_MIN_X1 = 11'd256;
    localparam logic [10:0] D_MAX_X1 = 11'd1279;

    // reset synchroniser
    logic [1:0] rst_sync;
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    // RST_N also acts directly, so that outputs are defined when RST_N is low from time 0 with no edge
    wire rst_n = rst_sync[1] & RST_N;

    // sequencer, SMP, D, VALID (rising edge)
    logic [3:0]  k;
    logic        first;
    logic        comp;
    logic        p;
    logic [10:0] d_new, d_q;
    logic        smp_q, valid_q;

    wire [3:0] k_next = k + 4'd1;

    always_ff @(posedge CLK or negedge rst_n)
        if (!rst_n) begin
            k       <= 4'd15;
            smp_q   <= 1'b0;
            valid_q <= 1'b0;
            d_q     <= '0;
            first   <= 1'b1;
            comp    <= 1'b1;
        end else begin
            k       <= k_next;
            smp_q   <= (k_next <= 4'd3);
            valid_q <= (k == 4'd14) && !first;
            if (k == 4'd15)
                comp <= COMP_EN;
            if (k == 4'd14) begin
                first <= 1'b0;
                if (!first) d_q <= d_new;
            end
        end

    // comparator enable, decisions, DAC (falling edge)
    logic       cmp_en;
    logic       c0;
    logic [9:0] bp, bn;
    logic       bpu, bnu;

    always_ff @(negedge CLK or negedge rst_n)
        if (!rst_n) begin
            cmp_en <= 1'b0;
            p      <= 1'b0;
            c0     <= 1'b0;
            bp     <= DAC_RST;
            bn     <= DAC_RST;
            bpu    <= 1'b0;
            bnu    <= 1'b0;
        end else begin
            cmp_en <= ((k == 4'd2) && comp) || ((k >= 4'd4) && (k <= 4'd13));
            case (k)
                // pre-set from the polarity
                4'd3: if (comp) begin
                    p <= CMPP;
                    if (CMPP) begin bp[8] <= 1'b1; bp[4:3] <= 2'b11; bpu <= 1'b1; bn[9] <= 1'b0; end
                    else      begin bp[9] <= 1'b0; bn[8] <= 1'b1; bn[4:3] <= 2'b11; bnu <= 1'b1; end
                end else
                    p <= 1'b0;

                // range shift: back to the reset state after sampling
                4'd4: begin
                    bp  <= DAC_RST;
                    bn  <= DAC_RST;
                    bpu <= 1'b0;
                    bnu <= 1'b0;
                end

                // decision 1 with both MSB halves
                4'd5: begin
                    if (CMPP) begin bp[9:8] <= 2'b00; bn[9:8] <= 2'b11; end
                    else      begin bp[9:8] <= 2'b11; bn[9:8] <= 2'b00; end
                end

                // decisions 2 to 9: bits 7 to 0 of the side below
                4'd6, 4'd7, 4'd8, 4'd9, 4'd10, 4'd11, 4'd12, 4'd13: begin
                    if (CMPP) bn[4'd13 - k] <= 1'b1;
                    else      bp[4'd13 - k] <= 1'b1;
                end

                // decision 10 switches nothing
                4'd14: c0 <= CMPP;

                default: begin
                    bp  <= DAC_RST;
                    bn  <= DAC_RST;
                    bpu <= 1'b0;
                    bnu <= 1'b0;
                end
            endcase
        end

    // outputs, forced to their reset values while rst_n is low
    assign SMP    = smp_q & rst_n;
    assign CMPCLK = CLK & cmp_en & rst_n;
    assign VALID  = valid_q & rst_n;
    assign D      = d_q & {11{rst_n}};
    assign DP     = rst_n ? ~bp : ~DAC_RST;
    assign DN     = rst_n ? ~bn : ~DAC_RST;
    assign DPU    = rst_n ? ~bpu : 1'b1;
    assign DNU    = rst_n ? ~bnu : 1'b1;

    // The N side's word holds decisions 1 to 9 until the DAC resets in cycle 15, so only decision 10 has a
    // flop of its own. The arithmetic sees the decisions only in cycle 14, so that it switches once a
    // conversion and not at every decision.
    wire [9:0] c       = {bn[9], bn[7:0], c0};
    wire       final_k = (k == 4'd14);
    wire [9:0] c_out   = c & {10{final_k}};
    wire       p_out   = p & final_k;

    // output code: D = 768 + G m2 / 2, rounded half up. m2 is the middle of the held input's bin in half
    // LSBs; G m2 / 2 is formed as (2^15 m2 - GAIN_C m2 + 2^15) / 2^16 so that only a small product is built.
    wire signed [12:0] shift = !comp ? 13'sd0 : (p_out ? 13'(SHIFT2) : -13'(SHIFT2));
    wire signed [12:0] m2    = 13'($signed({3'b000, c_out, 1'b0})) - 13'sd1023 + shift;
    wire signed [29:0] prod  = (30'(m2) <<< GAIN_FRAC) - 30'(m2) * 30'(GAIN_C) + 30'sd32768;
    wire signed [13:0] y     = 14'sd768 + 14'(prod >>> (GAIN_FRAC + 1));

    // saturation before scaling
    wire sat_lo = (c_out == 10'd0)    && (!comp || !p_out);
    wire sat_hi = (c_out == 10'd1023) && (!comp ||  p_out);

    always_comb
        if      (sat_lo)          d_new = comp ? D_MIN : D_MIN_X1;
        else if (sat_hi)          d_new = comp ? D_MAX : D_MAX_X1;
        else if (y < 0)           d_new = D_MIN;
        else if (y > 14'sd1535)   d_new = D_MAX;
        else                      d_new = y[10:0];

endmodule
