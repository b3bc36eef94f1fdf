// outsar_sar_cosim: d_cosim wrapper of outsar_sar for Verilator (ngspice vlnggen).
//
// The Verilator build reorders the ports of a top module, so the wrapper has one input vector and five
// output vectors of equal width. Not one 50-bit vector: the shim of ngspice 45 (verilator_shim.cpp) reads
// each output bit as (port & (1 << i)) with an int shift, so for a port wider than 32 bits (a 64-bit
// QData) bit 31 sign-extends over bits 31..63 and bits 32 and up alias bits 0 and up (seen in the smoke
// test of release 2: SMP and CMPCLK never came out and DP9 read SMP | CMPCLK | DP9). Five 10-bit vectors
// instead, all of one storage class (9 to 16 bits): the header that Verilator generates, and so the node
// order of vlnggen, lists the ports grouped by class (8, 16, 32, 64 bits) and in declaration order within a
// class (checked with Verilator 5.046; a 12-bit and a 22-bit vector came out 12-bit first). The d_cosim
// output node list therefore reads straight through, as if it were one 50-bit vector.
//
// An ngspice d_cosim instance  a1 [n1 n2 ...] [o1 o2 ...] null model  maps the FIRST listed node of each
// vector to its MOST significant bit. Node order (the port order of outsar_sar):
//
//   inputs                      outputs (50, first to last)
//   ins[5]      CLK  (first)    SMP, CMPCLK, DP[9:0] (DP9 first), DPU, DPQ, DN[9:0], DNU, D[10:0],
//   ins[4]      RST_N           VALID, DF[11:0], BUSY (last)
//   ins[3]      COMP_EN
//   ins[2]      CAL
//   ins[1]      CMPP
//   ins[0]      CMPN (last)
//
// Example (50 output nodes):
//   a_sar [clk rst_n comp_en cal cmpp cmpn] [smp cmpclk dp9 ... dp0 dpu dpq dn9 ... dn0 dnu d10 ... d0 valid
//   + df11 ... df0 busy] null sar
//   .model sar d_cosim simulation="/absolute/path/build/cosim/outsar_sar.so" delay=...
// d_cosim's output delay defaults to 1 ns: set it. A relative simulation path is looked up under ngspice's
// library directory first; an absolute path is safest. A library that fails to load is only a warning:
// ngspice runs on with the outputs held at 0, so a bench must check its log.
//
// The logic takes outsar_sar's own calibration repeat count, so that this library is the chip's logic. The
// copies with fewer repeats for the calibration benches are built with OUTSAR_CAL_REPEAT_LOG2 defined
// (verilator -DOUTSAR_CAL_REPEAT_LOG2=N, rtl/Makefile.inc).
`timescale 1ns/1ps
module outsar_sar_cosim (
    input  wire [5:0] ins,
    output wire [9:0] outa,
    output wire [9:0] outb,
    output wire [9:0] outc,
    output wire [9:0] outd,
    output wire [9:0] oute
);
    wire [49:0] outs;

    assign {outa, outb, outc, outd, oute} = outs;

`ifdef OUTSAR_CAL_REPEAT_LOG2
    outsar_sar #(.CAL_REPEAT_LOG2(`OUTSAR_CAL_REPEAT_LOG2)) u_sar (
`else
    outsar_sar u_sar (
`endif
        .CLK    (ins[5]),
        .RST_N  (ins[4]),
        .COMP_EN(ins[3]),
        .CAL    (ins[2]),
        .CMPP   (ins[1]),
        .CMPN   (ins[0]),
        .SMP    (outs[49]),
        .CMPCLK (outs[48]),
        .DP     (outs[47:38]),
        .DPU    (outs[37]),
        .DPQ    (outs[36]),
        .DN     (outs[35:26]),
        .DNU    (outs[25]),
        .D      (outs[24:14]),
        .VALID  (outs[13]),
        .DF     (outs[12:1]),
        .BUSY   (outs[0])
    );
endmodule
