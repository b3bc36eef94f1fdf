* Outsar SAR ADC top level, hand-written above the xschem leaf cells

* A logic output driver: two inverters at 1.8 V, sized to drive the largest load here, the gates of a 16 um
* PMOS and a 4 um NMOS of an MSB driver (about 60 fF), in well under 1 ns.
.subckt outsar_buf A Y VDD VSS
* first inverter: minimum size, it loads the ideal bridge only
XMN1 YB A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 m=1
XMP1 YB A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 m=1
* second inverter: 1 um / 2 um, about 1.5 kohm / 1.5 kohm into 60 fF, 0.1 ns
XMN2 Y YB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 m=1
XMP2 Y YB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=1
.ends outsar_buf

* The SAR logic (rtl/outsar_sar.sv) in d_cosim, built by Verilator (make cosim), with its bridges: the logic as
* the top sees it, a block of its own so that a bench can run it without the analog blocks.
.subckt outsar_logic CLK RST_N COMP_EN CAL CMPP CMPN SMPL CMPCLKL DPL9 DPL8 DPL7 DPL6 DPL5 DPL4 DPL3 DPL2 DPL1 DPL0
+ DPLU DPLQ DNL9 DNL8 DNL7 DNL6 DNL5 DNL4 DNL3 DNL2 DNL1 DNL0 DNLU D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VALID BUSY
+ DF11 DF10 DF9 DF8 DF7 DF6 DF5 DF4 DF3 DF2 DF1 DF0
* The bridges take their levels from the global .param vdd, which the including deck must set.
* input vector, most significant bit first: CLK RST_N COMP_EN CAL CMPP CMPN
ASARIN [CLK RST_N COMP_EN CAL CMPP CMPN] [LCLK LRSTN LCOMP LCAL LCMPP LCMPN] outsar_sar_in
ASAR [LCLK LRSTN LCOMP LCAL LCMPP LCMPN]
+ [LSMP LCMPCLK LDP9 LDP8 LDP7 LDP6 LDP5 LDP4 LDP3 LDP2 LDP1 LDP0 LDPU LDPQ LDN9 LDN8 LDN7 LDN6 LDN5 LDN4 LDN3 LDN2 LDN1 LDN0
+  LDNU LD10 LD9 LD8 LD7 LD6 LD5 LD4 LD3 LD2 LD1 LD0 LVALID
+  LDF11 LDF10 LDF9 LDF8 LDF7 LDF6 LDF5 LDF4 LDF3 LDF2 LDF1 LDF0 LBUSY] null outsar_sar_logic
ASAROUT [LSMP LCMPCLK LDP9 LDP8 LDP7 LDP6 LDP5 LDP4 LDP3 LDP2 LDP1 LDP0 LDPU LDPQ
+  LDN9 LDN8 LDN7 LDN6 LDN5 LDN4 LDN3 LDN2 LDN1 LDN0 LDNU]
+ [SMPL CMPCLKL DPL9 DPL8 DPL7 DPL6 DPL5 DPL4 DPL3 DPL2 DPL1 DPL0 DPLU DPLQ
+  DNL9 DNL8 DNL7 DNL6 DNL5 DNL4 DNL3 DNL2 DNL1 DNL0 DNLU]
+ outsar_sar_out
ADOUT [LD10 LD9 LD8 LD7 LD6 LD5 LD4 LD3 LD2 LD1 LD0 LVALID LBUSY] [D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VALID BUSY]
+ outsar_sar_out
ADFOUT [LDF11 LDF10 LDF9 LDF8 LDF7 LDF6 LDF5 LDF4 LDF3 LDF2 LDF1 LDF0]
+ [DF11 DF10 DF9 DF8 DF7 DF6 DF5 DF4 DF3 DF2 DF1 DF0] outsar_sar_out
* bridges: explicit thresholds, delays and edges (XSPICE defaults to 1 ns otherwise)
.model outsar_sar_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model outsar_sar_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.2n t_fall=0.2n)
.model outsar_sar_logic d_cosim simulation="$ROOT/build/cosim/outsar_sar.so"
.ends outsar_logic

.subckt outsar_adc VINP VINN VREFP VREFN CLK RST_N RANGE CAL D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ DF11 DF10 DF9 DF8 DF7 DF6 DF5 DF4 DF3 DF2 DF1 DF0 VALID BUSY VDD VSS

* --- sampling switches, one a side (outsar_bootstrap) ---
XSWP VINP TOPP SMPB VDD VSS outsar_bootstrap
XSWN VINN TOPN SMPB VDD VSS outsar_bootstrap

* --- capacitor arrays, both sides (outsar_cdac) ---
XDAC TOPP TOPN BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VREFN BPU BNU
+ BPQ BNQ outsar_cdac

* --- wire loads of the undrawn array (estimates; replaced by extraction once the array is drawn) ---
* top plate: metal4 over a 90 um x 90 um array of units, shielded from the substrate by the metal3 bottom
* plates, plus the run to the comparator and the switch: 20 fF a side
CWTP TOPP VSS 20f
CWTN TOPN VSS 20f
* bottom-plate lines: metal2 from the driver bank to the array, about 100 um each at 0.05 fF/um: 5 fF a line
CWBP9 BP9 VSS 5f
CWBP8 BP8 VSS 5f
CWBP7 BP7 VSS 5f
CWBP6 BP6 VSS 5f
CWBP5 BP5 VSS 5f
CWBP4 BP4 VSS 5f
CWBP3 BP3 VSS 5f
CWBP2 BP2 VSS 5f
CWBP1 BP1 VSS 5f
CWBP0 BP0 VSS 5f
CWBN9 BN9 VSS 5f
CWBN8 BN8 VSS 5f
CWBN7 BN7 VSS 5f
CWBN6 BN6 VSS 5f
CWBN5 BN5 VSS 5f
CWBN4 BN4 VSS 5f
CWBN3 BN3 VSS 5f
CWBN2 BN2 VSS 5f
CWBN1 BN1 VSS 5f
CWBN0 BN0 VSS 5f
CWBPU BPU VSS 5f
CWBNU BNU VSS 5f
CWBPQ BPQ VSS 5f
CWBNQ BNQ VSS 5f

* --- DAC drivers, one bank a side (outsar_dac_driver); inputs DP = ~BP from the logic through buffers ---
* The N side's quarter cell is not switched: its driver's input is tied to VDD, so it holds BNQ at VREFN.
XDRVP DPB9 DPB8 DPB7 DPB6 DPB5 DPB4 DPB3 DPB2 DPB1 DPB0 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ VREFP VREFN VDD VSS DPBU BPU DPBQ BPQ outsar_dac_driver
XDRVN DNB9 DNB8 DNB7 DNB6 DNB5 DNB4 DNB3 DNB2 DNB1 DNB0 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ VREFP VREFN VDD VSS DNBU BNU VDD BNQ outsar_dac_driver

* --- comparator with output SR latch (outsar_comparator) ---
XCMP TOPP TOPN CMPCLKB CMPP CMPN VDD VSS outsar_comparator

* --- SAR logic (outsar_logic, above); RANGE drives the logic's COMP_EN ---
XSAR CLK RST_N RANGE CAL CMPP CMPN SMPL CMPCLKL DPL9 DPL8 DPL7 DPL6 DPL5 DPL4 DPL3 DPL2 DPL1 DPL0 DPLU DPLQ
+ DNL9 DNL8 DNL7 DNL6 DNL5 DNL4 DNL3 DNL2 DNL1 DNL0 DNLU D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VALID BUSY
+ DF11 DF10 DF9 DF8 DF7 DF6 DF5 DF4 DF3 DF2 DF1 DF0 outsar_logic

* --- logic output buffers ---
* They stand in for the logic's output cells, so that CMPCLK, SMP and the DAC inputs have real edges.
XBSMP SMPL SMPB VDD VSS outsar_buf
XBCMP CMPCLKL CMPCLKB VDD VSS outsar_buf
XBP9 DPL9 DPB9 VDD VSS outsar_buf
XBP8 DPL8 DPB8 VDD VSS outsar_buf
XBP7 DPL7 DPB7 VDD VSS outsar_buf
XBP6 DPL6 DPB6 VDD VSS outsar_buf
XBP5 DPL5 DPB5 VDD VSS outsar_buf
XBP4 DPL4 DPB4 VDD VSS outsar_buf
XBP3 DPL3 DPB3 VDD VSS outsar_buf
XBP2 DPL2 DPB2 VDD VSS outsar_buf
XBP1 DPL1 DPB1 VDD VSS outsar_buf
XBP0 DPL0 DPB0 VDD VSS outsar_buf
XBPU DPLU DPBU VDD VSS outsar_buf
XBPQ DPLQ DPBQ VDD VSS outsar_buf
XBN9 DNL9 DNB9 VDD VSS outsar_buf
XBN8 DNL8 DNB8 VDD VSS outsar_buf
XBN7 DNL7 DNB7 VDD VSS outsar_buf
XBN6 DNL6 DNB6 VDD VSS outsar_buf
XBN5 DNL5 DNB5 VDD VSS outsar_buf
XBN4 DNL4 DNB4 VDD VSS outsar_buf
XBN3 DNL3 DNB3 VDD VSS outsar_buf
XBN2 DNL2 DNB2 VDD VSS outsar_buf
XBN1 DNL1 DNB1 VDD VSS outsar_buf
XBN0 DNL0 DNB0 VDD VSS outsar_buf
XBNU DNLU DNBU VDD VSS outsar_buf
.ends outsar_adc
