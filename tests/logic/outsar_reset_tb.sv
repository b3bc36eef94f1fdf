// Reset test of outsar_sar: outputs while RST_N is held low, from time 0 and in mid-conversion
`timescale 1ns/1ps
module outsar_reset_tb;

    localparam real T_CLK = 62.5;

    // RST_N and CLK start at 0 with no edge
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic comp_en = 1'b1;
    logic cmpp = 1'b0;
    logic cal = 1'b0;
    logic smp, cmpclk, dpu, dpq, dnu, valid, busy;
    logic [9:0]  dp, dn;
    logic [10:0] d;
    logic [11:0] df;

    outsar_sar dut (
        .CLK(clk), .RST_N(rst_n), .COMP_EN(comp_en), .CAL(cal), .CMPP(cmpp), .CMPN(!cmpp),
        .SMP(smp), .CMPCLK(cmpclk), .DP(dp), .DPU(dpu), .DPQ(dpq), .DN(dn), .DNU(dnu), .D(d), .DF(df), .VALID(valid),
        .BUSY(busy)
    );

    always #(T_CLK / 2) clk = !clk;

    // comparator stand-in: fixed-seed decisions
    logic [15:0] lfsr = 16'hACE1;

    always @(posedge cmpclk) begin
        #3;
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        cmpp = lfsr[0];
    end

    // unknown output bits, and SMP, CMPCLK, VALID or BUSY high
    int unknowns = 0;

    function automatic int unknown_bits(input logic [49:0] bits);
        int count = 0;
        foreach (bits[i])
            if (bits[i] === 1'bx || bits[i] === 1'bz) count++;
        return count;
    endfunction

    task automatic sample(input string when);
        int count;
        count = unknown_bits({smp, cmpclk, dp, dpu, dpq, dn, dnu, d, valid, df, busy});
        if (count != 0)
            $display({"fail: %s, %.3f ns: %0d unknown bits ",
                      "(SMP %b CMPCLK %b DP %b DPU %b DPQ %b DN %b DNU %b D %b VALID %b DF %b BUSY %b)"},
                     when, $realtime, count, smp, cmpclk, dp, dpu, dpq, dn, dnu, d, valid, df, busy);
        unknowns += count;
        if (smp === 1'b1)    begin unknowns++; $display("fail: %s, %.3f ns: SMP high in reset", when, $realtime); end
        if (cmpclk === 1'b1) begin unknowns++; $display("fail: %s, %.3f ns: CMPCLK high in reset", when, $realtime); end
        if (valid === 1'b1)  begin unknowns++; $display("fail: %s, %.3f ns: VALID high in reset", when, $realtime); end
        if (busy === 1'b1)   begin unknowns++; $display("fail: %s, %.3f ns: BUSY high in reset", when, $realtime); end
    endtask

    // samples at once, before the next CLK edge, after each edge and a few cycles later
    task automatic hold_reset(input string when);
        #0.01 sample(when);
        @(clk) #0.01 sample(when);
        @(clk) #0.01 sample(when);
        repeat (4) @(posedge clk);
        #20 sample(when);
    endtask

    // release in a low half: cycle 0 starts at the third rising edge
    task automatic release_reset();
        @(negedge clk);
        #10 rst_n = 1'b1;
        repeat (3) @(posedge clk);
    endtask

    // from cycle 0 of conversion 0 to the high half of cycle k of conversion n
    task automatic go_to(input int n, input int k);
        repeat (16 * n + k) @(posedge clk);
        #10;
    endtask

    initial begin
        // from time 0, before any CLK edge: the flops are still unknown, so only the direct path of RST_N holds
        // the outputs
        #1;
        if (!$isunknown(dut.k))
            $fatal(1, "reset test: the flops were already set at 1 ns, so RST_N low with no edge is not tested");
        sample("RST_N low from time 0, before any CLK edge");
        #20 sample("RST_N low from time 0, before any CLK edge");
        @(posedge clk) #0.01 sample("RST_N low from time 0, after the first rising edge");
        @(negedge clk) #0.01 sample("RST_N low from time 0, after the first falling edge");
        repeat (4) @(posedge clk);
        #20 sample("RST_N low from time 0, five cycles on");

        // mid-conversion with CMPCLK high
        release_reset();
        go_to(2, 8);
        if (cmpclk !== 1'b1) $fatal(1, "reset test: CMPCLK is not high in cycle 8, the reset would test nothing");
        rst_n = 1'b0;
        hold_reset("reset in cycle 8 with CMPCLK high");

        // with SMP high, compensation off
        comp_en = 1'b0;
        release_reset();
        go_to(1, 2);
        if (smp !== 1'b1) $fatal(1, "reset test: SMP is not high in cycle 2, the reset would test nothing");
        rst_n = 1'b0;
        hold_reset("reset in cycle 2 with SMP high");

        // with VALID high
        comp_en = 1'b1;
        release_reset();
        go_to(2, 15);
        if (valid !== 1'b1) $fatal(1, "reset test: VALID is not high in cycle 15, the reset would test nothing");
        rst_n = 1'b0;
        hold_reset("reset in cycle 15 with VALID high");

        // with BUSY high: CAL held through the release starts a calibration with the second conversion
        cal = 1'b1;
        release_reset();
        go_to(2, 8);
        if (busy !== 1'b1) $fatal(1, "reset test: BUSY is not high in conversion 2, the reset would test nothing");
        rst_n = 1'b0;
        hold_reset("reset in a calibration with BUSY high");
        cal = 1'b0;

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
