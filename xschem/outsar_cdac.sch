v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 0 2200 0 {}
N 0 380 2200 380 {}
N 120 0 120 10 {}
N 120 70 120 110 {}
N 120 380 120 390 {}
N 120 450 120 490 {}
N 290 0 290 10 {}
N 290 70 290 110 {}
N 290 380 290 390 {}
N 290 450 290 490 {}
N 460 0 460 10 {}
N 460 70 460 110 {}
N 460 380 460 390 {}
N 460 450 460 490 {}
N 630 0 630 10 {}
N 630 70 630 110 {}
N 630 380 630 390 {}
N 630 450 630 490 {}
N 800 0 800 10 {}
N 800 70 800 110 {}
N 800 380 800 390 {}
N 800 450 800 490 {}
N 970 0 970 10 {}
N 970 70 970 110 {}
N 970 380 970 390 {}
N 970 450 970 490 {}
N 1140 0 1140 10 {}
N 1140 70 1140 110 {}
N 1140 380 1140 390 {}
N 1140 450 1140 490 {}
N 1310 0 1310 10 {}
N 1310 70 1310 110 {}
N 1310 380 1310 390 {}
N 1310 450 1310 490 {}
N 1480 0 1480 10 {}
N 1480 70 1480 110 {}
N 1480 380 1480 390 {}
N 1480 450 1480 490 {}
N 1650 0 1650 10 {}
N 1650 70 1650 110 {}
N 1650 380 1650 390 {}
N 1650 450 1650 490 {}
N 1820 0 1820 10 {}
N 1820 70 1820 110 {}
N 1820 380 1820 390 {}
N 1820 450 1820 490 {}
N 1990 0 1990 10 {}
N 1990 70 1990 110 {}
N 1990 380 1990 390 {}
N 1990 450 1990 490 {}
C {devices/iopin.sym} 0 0 0 1 {name=p1 lab=TOPP}
C {devices/iopin.sym} 0 380 0 1 {name=p2 lab=TOPN}
C {devices/ipin.sym} 100 620 0 0 {name=p3 lab=BP[9:0]}
C {devices/ipin.sym} 100 660 0 0 {name=p4 lab=BN[9:0]}
C {devices/iopin.sym} 60 780 0 1 {name=p5 lab=VREFN}
C {devices/ipin.sym} 100 700 0 0 {name=p6 lab=BPU}
C {devices/ipin.sym} 100 740 0 0 {name=p7 lab=BNU}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 40 0 0 {name=CPT model=cap_mim_m3_1 W=2.27 L=2.27 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 290 40 0 0 {name=CP9 model=cap_mim_m3_1 W=2.65 L=2.65 MF=128 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 40 0 0 {name=CP8 model=cap_mim_m3_1 W=2.65 L=2.65 MF=128 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 630 40 0 0 {name=CP7 model=cap_mim_m3_1 W=2.65 L=2.65 MF=128 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 40 0 0 {name=CP6 model=cap_mim_m3_1 W=2.65 L=2.65 MF=64 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 970 40 0 0 {name=CP5 model=cap_mim_m3_1 W=2.65 L=2.65 MF=32 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 40 0 0 {name=CP4 model=cap_mim_m3_1 W=2.65 L=2.65 MF=16 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1310 40 0 0 {name=CP3 model=cap_mim_m3_1 W=2.65 L=2.65 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 40 0 0 {name=CP2 model=cap_mim_m3_1 W=2.65 L=2.65 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 40 0 0 {name=CP1 model=cap_mim_m3_1 W=2.65 L=2.65 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 40 0 0 {name=CP0 model=cap_mim_m3_1 W=2.65 L=2.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 420 0 0 {name=CNT model=cap_mim_m3_1 W=2.27 L=2.27 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 290 420 0 0 {name=CN9 model=cap_mim_m3_1 W=2.65 L=2.65 MF=128 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 420 0 0 {name=CN8 model=cap_mim_m3_1 W=2.65 L=2.65 MF=128 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 630 420 0 0 {name=CN7 model=cap_mim_m3_1 W=2.65 L=2.65 MF=128 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 420 0 0 {name=CN6 model=cap_mim_m3_1 W=2.65 L=2.65 MF=64 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 970 420 0 0 {name=CN5 model=cap_mim_m3_1 W=2.65 L=2.65 MF=32 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 420 0 0 {name=CN4 model=cap_mim_m3_1 W=2.65 L=2.65 MF=16 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1310 420 0 0 {name=CN3 model=cap_mim_m3_1 W=2.65 L=2.65 MF=8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 420 0 0 {name=CN2 model=cap_mim_m3_1 W=2.65 L=2.65 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 420 0 0 {name=CN1 model=cap_mim_m3_1 W=2.65 L=2.65 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 420 0 0 {name=CN0 model=cap_mim_m3_1 W=2.65 L=2.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1990 40 0 0 {name=CPU model=cap_mim_m3_1 W=1.83 L=1.83 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1990 420 0 0 {name=CNU model=cap_mim_m3_1 W=1.83 L=1.83 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 110 0 1 {name=l1 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 120 490 0 1 {name=l2 sig_type=std_logic lab=VREFN}
T {term 1.5u: with the
quarter cell it ends
the binary series} 80 140 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 290 110 0 1 {name=l3 sig_type=std_logic lab=BP[9]}
C {devices/lab_pin.sym} 290 490 0 1 {name=l4 sig_type=std_logic lab=BN[9]}
T {MSBH 256u:
MF = 128} 250 140 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 460 110 0 1 {name=l5 sig_type=std_logic lab=BP[8]}
C {devices/lab_pin.sym} 460 490 0 1 {name=l6 sig_type=std_logic lab=BN[8]}
T {MSBL 256u:
MF = 128} 420 140 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 630 110 0 1 {name=l7 sig_type=std_logic lab=BP[7]}
C {devices/lab_pin.sym} 630 490 0 1 {name=l8 sig_type=std_logic lab=BN[7]}
T {256u: MF = 128} 590 140 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 800 110 0 1 {name=l9 sig_type=std_logic lab=BP[6]}
C {devices/lab_pin.sym} 800 490 0 1 {name=l10 sig_type=std_logic lab=BN[6]}
T {128u: MF = 64} 760 140 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 970 110 0 1 {name=l11 sig_type=std_logic lab=BP[5]}
C {devices/lab_pin.sym} 970 490 0 1 {name=l12 sig_type=std_logic lab=BN[5]}
T {64u: MF = 32} 930 140 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1140 110 0 1 {name=l13 sig_type=std_logic lab=BP[4]}
C {devices/lab_pin.sym} 1140 490 0 1 {name=l14 sig_type=std_logic lab=BN[4]}
T {32u: MF = 16} 1100 140 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1310 110 0 1 {name=l15 sig_type=std_logic lab=BP[3]}
C {devices/lab_pin.sym} 1310 490 0 1 {name=l16 sig_type=std_logic lab=BN[3]}
T {16u: MF = 8} 1270 140 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1480 110 0 1 {name=l17 sig_type=std_logic lab=BP[2]}
C {devices/lab_pin.sym} 1480 490 0 1 {name=l18 sig_type=std_logic lab=BN[2]}
T {8u: MF = 4} 1440 140 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1650 110 0 1 {name=l19 sig_type=std_logic lab=BP[1]}
C {devices/lab_pin.sym} 1650 490 0 1 {name=l20 sig_type=std_logic lab=BN[1]}
T {4u: MF = 2} 1610 140 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1820 110 0 1 {name=l21 sig_type=std_logic lab=BP[0]}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l22 sig_type=std_logic lab=BN[0]}
T {2u: one cell} 1780 140 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1990 110 0 1 {name=l23 sig_type=std_logic lab=BPU}
C {devices/lab_pin.sym} 1990 490 0 1 {name=l24 sig_type=std_logic lab=BNU}
T {shift unit 1u:
half a cell, 1.83 um
(1.98 um effective)} 1950 140 0 0 0.3 0.3 {}
T {N side: the same
cells and counts} 80 520 0 0 0.3 0.3 {}
T {Both capacitor arrays, top-plate sampling, on cap_mim_m3_1 (2.0 fF/um2). Every capacitor is a count (MF) of one cell, 2.65 x 2.65 um drawn
(2.8 x 2.8 um with the kit's 0.15 um edge growth): 15.7 fF = 2u, so u = 7.84 fF and C_T = 1024u = 8.0 pF a side. C_T is set by the gain spread:
Cp (about 59 fF extracted) is fixed while the MIM moves -18 to +20 % over the corners, so alpha = C_T/(C_T + Cp) spreads by 0.2 Cp/C_T, and
8 pF keeps that within 1.2 LSB at +-0.88 V. kT/C is 23 uV rms a side, and a cell matches to 2.8 %/sqrt(7.8 um2) = 1.0 % (sigma).
Because ratios are counts of one cell, the edge growth and the corner spread of the capacitance cancel in every ratio.} 0 -330 0 0 0.35 0.35 {}
T {The shift unit (BPU, BNU) switches only with the pre-set: with bits 4 and 3 it adds 24.5 LSB to the Vref/2 range shift, so the search reaches
past +-0.9 V and its thresholds sit half a LSB off zero. The top plate (capm, c0) faces the comparator and the bottom plate (metal3, c1), with
the larger parasitic to the substrate, is charged by the drivers. The array is not drawn in this release: its wiring is a wire load in the top netlist.
The quarter cell (BPQ, half a unit) is the calibration's quarter-LSB dither. The N side has the same cell and driver (BNQ), held at VREFN by the top, so the arrays stay alike.} 0 -160 0 0 0.3 0.3 {}
N 2160 0 2160 10 {}
N 2160 70 2160 110 {}
N 2160 380 2160 390 {}
N 2160 450 2160 490 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 40 0 0 {name=CPQ model=cap_mim_m3_1 W=1.25 L=1.25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 420 0 0 {name=CNQ model=cap_mim_m3_1 W=1.25 L=1.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 110 0 1 {name=l25 sig_type=std_logic lab=BPQ}
C {devices/lab_pin.sym} 2160 490 0 1 {name=l26 sig_type=std_logic lab=BNQ}
C {devices/ipin.sym} 100 820 0 0 {name=p8 lab=BPQ}
C {devices/ipin.sym} 100 860 0 0 {name=p9 lab=BNQ}
T {quarter cell 0.5u:
1.25 um (1.4 um
effective)} 2120 140 0 0 0.3 0.3 {}
