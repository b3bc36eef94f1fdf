// Activity of the routed SAR logic at 1 MS/s, for OpenSTA's power report
`timescale 1ns/1ps
module logic_power_tb;
    localparam real PERIOD_NS = 62.5;
    localparam int CONVERSIONS = 40;
    localparam real DECISION_NS = 3.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cmpp = 1'b0;
    wire smp, cmpclk, dpu, dpq, dnu, valid, busy;
    wire [9:0] dp, dn;
    wire [10:0] d;
    wire [11:0] df;

    outsar_sar dut (
        .CLK(clk), .RST_N(rst_n), .COMP_EN(1'b1), .CAL(1'b0), .CMPP(cmpp), .CMPN(~cmpp),
        .SMP(smp), .CMPCLK(cmpclk), .DP(dp), .DPU(dpu), .DPQ(dpq), .DN(dn), .DNU(dnu), .D(d), .DF(df), .VALID(valid),
        .BUSY(busy)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // comparator: a fixed-seed random decision a comparison, held by the SR latch until the next one
    integer seed = 20240611;
    always @(posedge cmpclk) begin
        #(DECISION_NS);
        cmpp = $random(seed) & 1;
    end

    integer valid_pulses = 0;
    always @(posedge clk)
        if (valid === 1'b1)
            valid_pulses = valid_pulses + 1;

    // CMPCLK's first rise after its CLK edge, to show that the routed delays are applied
    realtime clk_rise = 0.0;
    realtime cmpclk_delay = -1.0;
    always @(posedge clk)
        clk_rise = $realtime;
    always @(posedge cmpclk)
        if (cmpclk_delay < 0.0 && rst_n)
            cmpclk_delay = $realtime - clk_rise;

    string vcd;
    string sdf;
    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) begin
            $display("FAIL: no +vcd=FILE given");
            $finish;
        end
        if ($value$plusargs("sdf=%s", sdf))
            $sdf_annotate(sdf, dut);
        $dumpfile(vcd);
        $dumpvars(2, dut);

        #(1.5 * PERIOD_NS) rst_n = 1'b1;
        #(CONVERSIONS * 16 * PERIOD_NS);

        // every conversion after the first is flagged, and the outputs are known
        if ((^{smp, cmpclk, dp, dpu, dn, dnu, d, df, valid}) === 1'bx)
            $display("FAIL: unknown outputs at the end");
        else if (valid_pulses < CONVERSIONS - 2)
            $display("FAIL: %0d VALID pulses in %0d conversions", valid_pulses, CONVERSIONS);
        else
            $display("conversions %0d, VALID pulses %0d", CONVERSIONS, valid_pulses);
        $display("CMPCLK delay %.4f ns", cmpclk_delay);
        $finish;
    end
endmodule
