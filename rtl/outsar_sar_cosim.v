// outsar_sar_cosim: d_cosim wrapper of outsar_sar for Verilator (ngspice vlnggen).
//
// The Verilator build reorders the ports of a top module, so the wrapper has one input vector and three
// output vectors of equal width. Not one 48-bit vector: the shim of ngspice 45 (verilator_shim.cpp) reads
// each output bit as (port & (1 << i)) with an int shift, so for a port wider than 32 bits (a 64-bit
// QData) bit 31 sign-extends over bits 31..63 and bits 32 and up alias bits 0 and up (seen in the smoke
// test of release 2: SMP and CMPCLK never came out and DP9 read SMP | CMPCLK | DP9). Three 16-bit vectors
// instead, all of one storage class (9 to 16 bits): the header that Verilator generates, and so the node
// order of vlnggen, lists the ports grouped by class (8, 16, 32, 64 bits) and in declaration order within a
// class (checked with Verilator 5.046; a 12-bit and a 22-bit vector came out 12-bit first). The d_cosim
// output node list therefore reads straight through, as if it were one 48-bit vector.
//
// An ngspice d_cosim instance  a1 [n1 n2 ...] [o1 o2 ...] null model  maps the FIRST listed node of each
// vector to its MOST significant bit. Node order (the port order of outsar_sar):
//
//   inputs                      outputs
//   ins[4]      CLK  (first)    outa[15]    SMP    (first)
//   ins[3]      RST_N           outa[14]    CMPCLK
//   ins[2]      COMP_EN         outa[13:4]  DP[9:0]  DP9 first ... DP0
//   ins[1]      CMPP            outa[3]     DPU
//   ins[0]      CMPN (last)     outa[2:0]   DN[9:7]
//                               outb[15:9]  DN[6:0]
//                               outb[8]     DNU
//                               outb[7:0]   D[10:3]
//                               outc[15:13] D[2:0]
//                               outc[12]    VALID
//                               outc[11:0]  DF[11:0] DF11 first ... DF0 (last)
//
// Example (48 output nodes):
//   a_sar [clk rst_n comp_en cmpp cmpn] [smp cmpclk dp9 ... dp0 dpu dn9 ... dn0 dnu d10 ... d0 valid df11 ... df0]
//   + null sar
//   .model sar d_cosim simulation="/absolute/path/build/cosim/outsar_sar.so" delay=...
// d_cosim's output delay defaults to 1 ns: set it. A relative simulation path is looked up under ngspice's
// library directory first; an absolute path is safest. A library that fails to load is only a warning:
// ngspice runs on with the outputs held at 0, so a bench must check its log.
`timescale 1ns/1ps
module outsar_sar_cosim (
    input  wire [4:0]  ins,
    output wire [15:0] outa,
    output wire [15:0] outb,
    output wire [15:0] outc
);
    wire [47:0] outs;

    assign {outa, outb, outc} = outs;

    outsar_sar u_sar (
        .CLK    (ins[4]),
        .RST_N  (ins[3]),
        .COMP_EN(ins[2]),
        .CMPP   (ins[1]),
        .CMPN   (ins[0]),
        .SMP    (outs[47]),
        .CMPCLK (outs[46]),
        .DP     (outs[45:36]),
        .DPU    (outs[35]),
        .DN     (outs[34:25]),
        .DNU    (outs[24]),
        .D      (outs[23:13]),
        .VALID  (outs[12]),
        .DF     (outs[11:0])
    );
endmodule
