v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 60 0 2120 0 {}
N 60 720 2120 720 {}
N 200 70 200 0 {}
N 440 70 440 0 {}
N 320 70 320 0 {}
N 200 630 200 720 {}
N 440 630 440 720 {}
N 320 630 320 720 {}
N 540 630 540 720 {}
N 80 300 160 300 {}
N 160 100 160 300 {}
N 160 300 160 600 {}
N 200 130 200 300 {}
N 200 300 200 570 {}
N 200 300 280 300 {}
N 280 300 400 300 {}
N 280 100 280 300 {}
N 280 300 280 600 {}
N 400 100 400 300 {}
N 400 300 400 600 {}
N 440 130 440 200 {}
N 440 200 440 570 {}
N 440 200 540 200 {}
N 540 200 760 200 {}
N 540 200 540 570 {}
N 800 70 800 0 {}
N 940 70 940 0 {}
N 760 100 760 200 {}
N 760 200 760 300 {}
N 800 130 800 230 {}
N 800 230 800 270 {}
N 940 130 940 230 {}
N 940 230 940 270 {}
N 800 230 940 230 {}
N 940 230 1230 230 {}
N 800 330 800 360 {}
N 800 360 940 360 {}
N 940 360 940 330 {}
N 940 360 1100 360 {}
N 1100 70 1100 0 {}
N 1100 100 1060 100 {}
N 1060 100 1060 150 {}
N 1060 150 1100 150 {}
N 1100 130 1100 150 {}
N 1100 150 1100 170 {}
N 1100 170 1100 270 {}
N 1100 170 1170 170 {}
N 1170 170 1200 170 {}
N 1230 170 1230 130 {}
N 1230 130 1170 130 {}
N 1170 130 1170 170 {}
N 1100 330 1100 360 {}
N 1100 360 1100 390 {}
N 1100 390 1100 470 {}
N 1100 470 1100 530 {}
N 1100 390 1200 390 {}
N 1100 470 1200 470 {}
N 1200 470 1200 530 {}
N 1260 170 1420 170 {}
N 1140 100 1420 100 {}
N 1420 100 1420 140 {}
N 1420 140 1420 170 {}
N 1420 170 1420 260 {}
N 1420 260 1420 390 {}
N 1230 350 1230 260 {}
N 1230 260 1420 260 {}
N 1230 230 1230 210 {}
N 1230 390 1230 480 {}
N 1100 590 1100 720 {}
N 1200 590 1200 720 {}
N 1420 140 1640 140 {}
N 1640 140 1640 180 {}
N 1540 220 1610 220 {}
N 1670 220 1740 220 {}
N 1640 220 1640 300 {}
N 1420 590 1420 720 {}
N 1540 650 1540 720 {}
N 1420 450 1420 470 {}
N 1420 470 1420 530 {}
N 1420 470 1540 470 {}
N 1540 530 1540 590 {}
N 1900 70 1900 0 {}
N 2040 70 2040 0 {}
N 1970 630 1970 720 {}
N 2100 630 2100 720 {}
N 1900 130 1900 160 {}
N 1900 160 1970 160 {}
N 2040 130 2040 160 {}
N 2040 160 1970 160 {}
N 1970 160 1970 400 {}
N 1970 400 1970 450 {}
N 1970 510 1970 570 {}
N 1970 400 2100 400 {}
N 2100 400 2100 570 {}
N 1970 400 1680 400 {}
N 1680 400 1680 620 {}
N 1680 620 1580 620 {}
C {devices/ipin.sym} 1540 220 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} 1740 220 0 0 {name=p2 lab=VOUT}
C {devices/ipin.sym} 80 300 0 0 {name=p3 lab=SMP}
C {devices/iopin.sym} 60 0 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} 60 720 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 180 100 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 600 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MC L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 100 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 300 0 0 {name=M8 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 100 0 1 {name=M2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1230 190 3 0 {name=M3 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 300 0 0 {name=CB model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 560 0 0 {name=CBB model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1230 370 1 0 {name=M4 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 560 0 0 {name=M1 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 420 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 560 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1880 100 0 0 {name=MI3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1950 480 0 0 {name=MI4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1950 600 0 0 {name=MI6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 200 1 0 {name=MS L=0.15 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MCP L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 500 0 1 {name=M6C L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 620 0 1 {name=M6B L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 600 0 0 {name=CN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 100 2 0 {name=CX model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2060 100 0 1 {name=MI5 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 300 2 0 {name=M8P L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 420 100 0 0 {name=MI7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=MI8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 600 0 0 {name=CD model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 100 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 100 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 600 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 600 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 130 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 100 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 570 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 600 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 240 300 0 0 {name=l9 sig_type=std_logic lab=SMPB}
C {devices/lab_wire.sym} 640 200 0 0 {name=l10 sig_type=std_logic lab=SMPD}
C {devices/lab_pin.sym} 800 100 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 300 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 300 0 1 {name=l14 sig_type=std_logic lab=SMPB}
C {devices/lab_wire.sym} 860 230 0 0 {name=l15 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1260 390 0 1 {name=l16 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1230 480 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 560 0 0 {name=l18 sig_type=std_logic lab=NG1}
C {devices/lab_pin.sym} 1100 560 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1140 170 0 0 {name=l20 sig_type=std_logic lab=BT}
C {devices/lab_wire.sym} 1150 390 0 0 {name=l21 sig_type=std_logic lab=BB}
C {devices/lab_wire.sym} 1360 100 0 0 {name=l22 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1640 300 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 420 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 560 0 0 {name=l26 sig_type=std_logic lab=SMPB}
C {devices/lab_pin.sym} 1420 560 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 500 0 1 {name=l28 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1540 500 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 620 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1480 470 0 0 {name=l31 sig_type=std_logic lab=N7}
C {devices/lab_wire.sym} 1540 565 0 0 {name=l32 sig_type=std_logic lab=N6}
C {devices/lab_pin.sym} 1860 100 0 0 {name=l33 sig_type=std_logic lab=N7}
C {devices/lab_pin.sym} 2080 100 0 1 {name=l34 sig_type=std_logic lab=SMP}
C {devices/lab_pin.sym} 1930 480 0 0 {name=l35 sig_type=std_logic lab=N7}
C {devices/lab_pin.sym} 1930 600 0 0 {name=l36 sig_type=std_logic lab=SMP}
C {devices/lab_pin.sym} 1900 100 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2040 100 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1970 480 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1970 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1760 400 0 0 {name=l41 sig_type=std_logic lab=NG1}
C {devices/lab_wire.sym} 1970 545 0 0 {name=l42 sig_type=std_logic lab=NS}
T {Bootstrapped NMOS sampling switch, one a side. SMP high tracks: MS gate G at VIN + VDD. SMP low holds: G at VSS, CB recharged to VDD.
At hold start M1 pulls BB down while M8 still holds M3 on, so G and BT follow BB down as one stack. Only then does X rise
and M6, M6C, M6B take G to VSS (design review R9).} 60 -330 0 0 0.4 0.4 {}
T {MI1, MI2, MI7, MI8 0.42/0.15: small inverters, little kick.
SMPD is SMP again with SMPB's slow (1 ns) edges for M8, M9,
so the 0.2 ns SMP edge does not kick X past VDD.
MC nfet 2 x 2 (35 fF high): swamps the kick at the SMP rise
(SMPB 2 to 4 mV over VDD at ff); M6 comes on after M1.
MCP pfet 4 x 4 (0.14 pF low): holds SMPB at VSS at the SMP fall.
CD 4 x 4 um (35 fF): SMPD edges of 1 ns} 60 -190 0 0 0.3 0.3 {}
T {M9 0.42/0.15: X to VDD in hold (M3 off); late
(SMPD), so M3 stays on while BB falls.
M8 0.42/1: X on BB in track; slow, so M3 opens
over 0.5 ns and M1 holds BB (a short M8 sent
BB 0.47 V past the rail).
M8P 1.5/0.15: keeps X on BB up to VIN = 1.34 V
(M8 alone: BT - X 2.08 V at ff_cold).
CX 4 x 4 um: swamps the M8, M9, M8P kicks} 640 -190 0 0 0.3 0.3 {}
T {M2 2/0.15: recharges CB in hold (5 ns at ss_cold),
n-well on BT, the highest node.
M3 4/0.15: BT to G, lifts the 50 fF gate in 1 ns.
CB 25 x 25 um (1.27 pF): extracted, 22.5 um left
0.895 VDD with ff at 1.55 V, 105 C and low MIM
(crossing); bottom plate on BB.
M4 0.42/1: BB on VIN; weak, so BB and G rise
slower than VOUT (R9 stress)} 1040 -190 0 0 0.3 0.3 {}
T {MS 16/0.15 (nf=2): 105 ohm at ss_hot, VIN = 1.25 V
(limit 240); standard Vt for hold leakage;
VOUT on the shared middle drain.
MI5 0.42/0.5: NG1 up on SMP low, M1 on 1 ns into
hold (MI3 alone was late at -40 C); L = 0.15 too
fast, L = 1 too slow. MI3, MI4, MI6 0.42/0.15} 1460 -190 0 0 0.3 0.3 {}
T {M1 8/0.15 (4 let BB dip 50 mV): holds BB at VSS
while G charges, empties BB in hold.
CBB 9 x 9 um (0.17 pF): holds BB near VSS while G
charges; with M4 sets the BB and G rise (R9); cut
from 10 um to pay for CB's bottom plate on BB (toff)} 700 780 0 0 0.3 0.3 {}
T {M7 4/0.15, gate on VDD: shields M6 from the boosted G.
M6 1/0.15: toff 4.6 ns at ss_hot (5.5 ns with 0.42);
W = 2 sent BB 0.07 V below VSS.
M6C 2/0.15 (X): on after BB is down, on at track start
until X falls (G dipped 22 mV with SMPB on it).
M6B 2/0.15 (NG1): holds G against VIN steps in hold;
W = 4 pulled G down ahead of BB at ff_cold} 1380 780 0 0 0.3 0.3 {}
T {CN 5 x 5 um (55 fF): NG1 within 2 mV of the rails
against the N7 kicks; sets M1's turn-on with MI5} 1880 780 0 0 0.3 0.3 {}
