v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outsar_cdac: both capacitor arrays, top-plate sampling, on cap_mim_m3_1 (2.0 fF/um2).
Every capacitor is built of one unit cell, 2.3 x 2.3 um drawn (2.45 x 2.45 um effective with the kit's 0.15 um
edge growth): 12.0 fF = 2u, so u = 6.0 fF and C_T = 1024u = 6.15 pF a side. Why this size: C_T of 5 to 8 pF
(architecture, outsar_cdac) keeps kT/C at 26 uV rms a side, far below the comparator's noise, and a 12 fF unit
matches to 0.47%/sqrt(6 um2) = 0.19% (sigma), far below a LSB. Ratios come from counts of one unit (MF), so the
edge growth and the corner spread of the capacitance cancel in every ratio.
Bit order per side: [9] MSBH 256u, [8] MSBL 256u, [7:0] 256u, 128u, ..., 2u; termination 2u on VREFN.
The shift unit (1u, BPU/BNU) switches only with the pre-set: with bits 4 and 3 it adds 24.5 LSB to the
Vref/2 range shift, so the search reaches past +-0.9 V and its thresholds sit half a LSB off zero.
The top plate (capm, c0) faces the comparator: the bottom plate (metal3, c1) carries the larger parasitic to the
substrate, which the drivers charge. The array is not drawn in the first release: its wiring is a wire load in
the top netlist.} -400 -600 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=TOPP}
C {devices/iopin.sym} -400 -60 0 0 {name=p2 lab=TOPN}
C {devices/ipin.sym} -400 -20 0 0 {name=p3 lab=BP[9:0]}
C {devices/ipin.sym} -400 20 0 0 {name=p4 lab=BN[9:0]}
C {devices/iopin.sym} -400 60 0 0 {name=p5 lab=VREFN}
C {devices/ipin.sym} -400 100 0 0 {name=p6 lab=BPU}
C {devices/ipin.sym} -400 140 0 0 {name=p7 lab=BNU}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CPT model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=ltCPT lab=TOPP}
C {devices/lab_pin.sym} 0 30 0 1 {name=lbCPT lab=VREFN}
T {term 2u: ends the binary series} -30 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=CP9 model=cap_mim_m3_1 W=2.3 L=2.3 MF=128 spiceprefix=X}
C {devices/lab_pin.sym} 160 -30 0 1 {name=ltCP9 lab=TOPP}
C {devices/lab_pin.sym} 160 30 0 1 {name=lbCP9 lab=BP[9]}
T {MSBH 256u = 128 units} 130 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=CP8 model=cap_mim_m3_1 W=2.3 L=2.3 MF=128 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=ltCP8 lab=TOPP}
C {devices/lab_pin.sym} 320 30 0 1 {name=lbCP8 lab=BP[8]}
T {MSBL 256u = 128 units} 290 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=CP7 model=cap_mim_m3_1 W=2.3 L=2.3 MF=128 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 1 {name=ltCP7 lab=TOPP}
C {devices/lab_pin.sym} 480 30 0 1 {name=lbCP7 lab=BP[7]}
T {256u = 128 units} 450 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=CP6 model=cap_mim_m3_1 W=2.3 L=2.3 MF=64 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 1 {name=ltCP6 lab=TOPP}
C {devices/lab_pin.sym} 640 30 0 1 {name=lbCP6 lab=BP[6]}
T {128u} 610 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CP5 model=cap_mim_m3_1 W=2.3 L=2.3 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=ltCP5 lab=TOPP}
C {devices/lab_pin.sym} 800 30 0 1 {name=lbCP5 lab=BP[5]}
T {64u} 770 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=CP4 model=cap_mim_m3_1 W=2.3 L=2.3 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 1 {name=ltCP4 lab=TOPP}
C {devices/lab_pin.sym} 960 30 0 1 {name=lbCP4 lab=BP[4]}
T {32u} 930 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 0 0 0 {name=CP3 model=cap_mim_m3_1 W=2.3 L=2.3 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=ltCP3 lab=TOPP}
C {devices/lab_pin.sym} 1120 30 0 1 {name=lbCP3 lab=BP[3]}
T {16u} 1090 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 0 0 0 {name=CP2 model=cap_mim_m3_1 W=2.3 L=2.3 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=ltCP2 lab=TOPP}
C {devices/lab_pin.sym} 1280 30 0 1 {name=lbCP2 lab=BP[2]}
T {8u} 1250 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=CP1 model=cap_mim_m3_1 W=2.3 L=2.3 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 1 {name=ltCP1 lab=TOPP}
C {devices/lab_pin.sym} 1440 30 0 1 {name=lbCP1 lab=BP[1]}
T {4u} 1410 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CP0 model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=ltCP0 lab=TOPP}
C {devices/lab_pin.sym} 1600 30 0 1 {name=lbCP0 lab=BP[0]}
T {2u: one unit} 1570 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CNT model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=ltCNT lab=TOPN}
C {devices/lab_pin.sym} 0 330 0 1 {name=lbCNT lab=VREFN}
T {term 2u: ends the binary series} -30 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 300 0 0 {name=CN9 model=cap_mim_m3_1 W=2.3 L=2.3 MF=128 spiceprefix=X}
C {devices/lab_pin.sym} 160 270 0 1 {name=ltCN9 lab=TOPN}
C {devices/lab_pin.sym} 160 330 0 1 {name=lbCN9 lab=BN[9]}
T {MSBH 256u = 128 units} 130 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 300 0 0 {name=CN8 model=cap_mim_m3_1 W=2.3 L=2.3 MF=128 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=ltCN8 lab=TOPN}
C {devices/lab_pin.sym} 320 330 0 1 {name=lbCN8 lab=BN[8]}
T {MSBL 256u = 128 units} 290 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 300 0 0 {name=CN7 model=cap_mim_m3_1 W=2.3 L=2.3 MF=128 spiceprefix=X}
C {devices/lab_pin.sym} 480 270 0 1 {name=ltCN7 lab=TOPN}
C {devices/lab_pin.sym} 480 330 0 1 {name=lbCN7 lab=BN[7]}
T {256u = 128 units} 450 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 300 0 0 {name=CN6 model=cap_mim_m3_1 W=2.3 L=2.3 MF=64 spiceprefix=X}
C {devices/lab_pin.sym} 640 270 0 1 {name=ltCN6 lab=TOPN}
C {devices/lab_pin.sym} 640 330 0 1 {name=lbCN6 lab=BN[6]}
T {128u} 610 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CN5 model=cap_mim_m3_1 W=2.3 L=2.3 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 1 {name=ltCN5 lab=TOPN}
C {devices/lab_pin.sym} 800 330 0 1 {name=lbCN5 lab=BN[5]}
T {64u} 770 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 300 0 0 {name=CN4 model=cap_mim_m3_1 W=2.3 L=2.3 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 960 270 0 1 {name=ltCN4 lab=TOPN}
C {devices/lab_pin.sym} 960 330 0 1 {name=lbCN4 lab=BN[4]}
T {32u} 930 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 300 0 0 {name=CN3 model=cap_mim_m3_1 W=2.3 L=2.3 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 1 {name=ltCN3 lab=TOPN}
C {devices/lab_pin.sym} 1120 330 0 1 {name=lbCN3 lab=BN[3]}
T {16u} 1090 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 300 0 0 {name=CN2 model=cap_mim_m3_1 W=2.3 L=2.3 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1280 270 0 1 {name=ltCN2 lab=TOPN}
C {devices/lab_pin.sym} 1280 330 0 1 {name=lbCN2 lab=BN[2]}
T {8u} 1250 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 300 0 0 {name=CN1 model=cap_mim_m3_1 W=2.3 L=2.3 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1440 270 0 1 {name=ltCN1 lab=TOPN}
C {devices/lab_pin.sym} 1440 330 0 1 {name=lbCN1 lab=BN[1]}
T {4u} 1410 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=CN0 model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 270 0 1 {name=ltCN0 lab=TOPN}
C {devices/lab_pin.sym} 1600 330 0 1 {name=lbCN0 lab=BN[0]}
T {2u: one unit} 1570 350 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 0 0 0 {name=CPU model=cap_mim_m3_1 W=1.58 L=1.58 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -30 0 1 {name=ltCPU lab=TOPP}
C {devices/lab_pin.sym} 1760 30 0 1 {name=lbCPU lab=BPU}
T {shift unit 1u: half a unit cell,
1.73 um effective, 6.0 fF} 1730 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 300 0 0 {name=CNU model=cap_mim_m3_1 W=1.58 L=1.58 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 270 0 1 {name=ltCNU lab=TOPN}
C {devices/lab_pin.sym} 1760 330 0 1 {name=lbCNU lab=BNU}
T {shift unit 1u} 1730 350 0 0 0.18 0.18 {}
