v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 0 3520 0 {}
N 0 360 3520 360 {}
N 180 70 180 0 {}
N 180 290 180 360 {}
N 140 100 140 180 {}
N 140 180 140 260 {}
N 100 180 140 180 {}
N 180 130 180 180 {}
N 180 180 180 230 {}
N 180 180 240 180 {}
N 480 70 480 0 {}
N 480 290 480 360 {}
N 440 100 440 180 {}
N 440 180 440 260 {}
N 400 180 440 180 {}
N 480 130 480 180 {}
N 480 180 480 230 {}
N 480 180 540 180 {}
N 780 70 780 0 {}
N 780 290 780 360 {}
N 740 100 740 180 {}
N 740 180 740 260 {}
N 700 180 740 180 {}
N 780 130 780 180 {}
N 780 180 780 230 {}
N 780 180 840 180 {}
N 1080 70 1080 0 {}
N 1080 290 1080 360 {}
N 1040 100 1040 180 {}
N 1040 180 1040 260 {}
N 1000 180 1040 180 {}
N 1080 130 1080 180 {}
N 1080 180 1080 230 {}
N 1080 180 1140 180 {}
N 1380 70 1380 0 {}
N 1380 290 1380 360 {}
N 1340 100 1340 180 {}
N 1340 180 1340 260 {}
N 1300 180 1340 180 {}
N 1380 130 1380 180 {}
N 1380 180 1380 230 {}
N 1380 180 1440 180 {}
N 1680 70 1680 0 {}
N 1680 290 1680 360 {}
N 1640 100 1640 180 {}
N 1640 180 1640 260 {}
N 1600 180 1640 180 {}
N 1680 130 1680 180 {}
N 1680 180 1680 230 {}
N 1680 180 1740 180 {}
N 1980 70 1980 0 {}
N 1980 290 1980 360 {}
N 1940 100 1940 180 {}
N 1940 180 1940 260 {}
N 1900 180 1940 180 {}
N 1980 130 1980 180 {}
N 1980 180 1980 230 {}
N 1980 180 2040 180 {}
N 2280 70 2280 0 {}
N 2280 290 2280 360 {}
N 2240 100 2240 180 {}
N 2240 180 2240 260 {}
N 2200 180 2240 180 {}
N 2280 130 2280 180 {}
N 2280 180 2280 230 {}
N 2280 180 2340 180 {}
N 2580 70 2580 0 {}
N 2580 290 2580 360 {}
N 2540 100 2540 180 {}
N 2540 180 2540 260 {}
N 2500 180 2540 180 {}
N 2580 130 2580 180 {}
N 2580 180 2580 230 {}
N 2580 180 2640 180 {}
N 2880 70 2880 0 {}
N 2880 290 2880 360 {}
N 2840 100 2840 180 {}
N 2840 180 2840 260 {}
N 2800 180 2840 180 {}
N 2880 130 2880 180 {}
N 2880 180 2880 230 {}
N 2880 180 2940 180 {}
N 3180 70 3180 0 {}
N 3180 290 3180 360 {}
N 3140 100 3140 180 {}
N 3140 180 3140 260 {}
N 3100 180 3140 180 {}
N 3180 130 3180 180 {}
N 3180 180 3180 230 {}
N 3180 180 3240 180 {}
C {devices/ipin.sym} 20 120 0 0 {name=p1 lab=IN[9:0]}
C {devices/opin.sym} 3300 120 0 0 {name=p2 lab=OUT[9:0]}
C {devices/iopin.sym} 0 0 0 1 {name=p3 lab=VREFP}
C {devices/iopin.sym} 0 360 0 1 {name=p4 lab=VREFN}
C {devices/iopin.sym} 20 520 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} 20 560 0 1 {name=p6 lab=VSS}
C {devices/ipin.sym} 20 240 0 0 {name=p7 lab=INU}
C {devices/opin.sym} 3300 240 0 0 {name=p8 lab=OUTU}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 100 0 0 {name=MP9 L=0.35 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 260 0 0 {name=MN9 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 100 0 0 {name=MP8 L=0.35 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 260 0 0 {name=MN8 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 100 0 0 {name=MP7 L=0.35 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 260 0 0 {name=MN7 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 100 0 0 {name=MP6 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 260 0 0 {name=MN6 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 100 0 0 {name=MP5 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 260 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 100 0 0 {name=MP4 L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 260 0 0 {name=MN4 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 100 0 0 {name=MP3 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 260 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2260 100 0 0 {name=MP2 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2260 260 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 100 0 0 {name=MP1 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 260 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2860 100 0 0 {name=MP0 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2860 260 0 0 {name=MN0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3160 100 0 0 {name=MPU L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3160 260 0 0 {name=MNU L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 100 0 1 {name=l1 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 180 260 0 1 {name=l2 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 100 180 0 0 {name=l3 sig_type=std_logic lab=IN[9]}
C {devices/lab_pin.sym} 240 180 0 1 {name=l4 sig_type=std_logic lab=OUT[9]}
C {devices/lab_pin.sym} 480 100 0 1 {name=l5 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 480 260 0 1 {name=l6 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 400 180 0 0 {name=l7 sig_type=std_logic lab=IN[8]}
C {devices/lab_pin.sym} 540 180 0 1 {name=l8 sig_type=std_logic lab=OUT[8]}
C {devices/lab_pin.sym} 780 100 0 1 {name=l9 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 780 260 0 1 {name=l10 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 700 180 0 0 {name=l11 sig_type=std_logic lab=IN[7]}
C {devices/lab_pin.sym} 840 180 0 1 {name=l12 sig_type=std_logic lab=OUT[7]}
C {devices/lab_pin.sym} 1080 100 0 1 {name=l13 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 1080 260 0 1 {name=l14 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 1000 180 0 0 {name=l15 sig_type=std_logic lab=IN[6]}
C {devices/lab_pin.sym} 1140 180 0 1 {name=l16 sig_type=std_logic lab=OUT[6]}
C {devices/lab_pin.sym} 1380 100 0 1 {name=l17 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 1380 260 0 1 {name=l18 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 1300 180 0 0 {name=l19 sig_type=std_logic lab=IN[5]}
C {devices/lab_pin.sym} 1440 180 0 1 {name=l20 sig_type=std_logic lab=OUT[5]}
C {devices/lab_pin.sym} 1680 100 0 1 {name=l21 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 1680 260 0 1 {name=l22 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 1600 180 0 0 {name=l23 sig_type=std_logic lab=IN[4]}
C {devices/lab_pin.sym} 1740 180 0 1 {name=l24 sig_type=std_logic lab=OUT[4]}
C {devices/lab_pin.sym} 1980 100 0 1 {name=l25 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 1980 260 0 1 {name=l26 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 1900 180 0 0 {name=l27 sig_type=std_logic lab=IN[3]}
C {devices/lab_pin.sym} 2040 180 0 1 {name=l28 sig_type=std_logic lab=OUT[3]}
C {devices/lab_pin.sym} 2280 100 0 1 {name=l29 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 2280 260 0 1 {name=l30 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 2200 180 0 0 {name=l31 sig_type=std_logic lab=IN[2]}
C {devices/lab_pin.sym} 2340 180 0 1 {name=l32 sig_type=std_logic lab=OUT[2]}
C {devices/lab_pin.sym} 2580 100 0 1 {name=l33 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 2580 260 0 1 {name=l34 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 2500 180 0 0 {name=l35 sig_type=std_logic lab=IN[1]}
C {devices/lab_pin.sym} 2640 180 0 1 {name=l36 sig_type=std_logic lab=OUT[1]}
C {devices/lab_pin.sym} 2880 100 0 1 {name=l37 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 2880 260 0 1 {name=l38 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 2800 180 0 0 {name=l39 sig_type=std_logic lab=IN[0]}
C {devices/lab_pin.sym} 2940 180 0 1 {name=l40 sig_type=std_logic lab=OUT[0]}
C {devices/lab_pin.sym} 3180 100 0 1 {name=l41 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 3180 260 0 1 {name=l42 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 3100 180 0 0 {name=l43 sig_type=std_logic lab=INU}
C {devices/lab_pin.sym} 3240 180 0 1 {name=l44 sig_type=std_logic lab=OUTU}
T {DAC driver: one inverter per bottom-plate line of a capacitor array, ten bits and the shift unit. OUT = VREFP when IN is low and
VREFN when IN is high (the logic drives DP = ~BP, design review R1). VDD and VSS carry no device terminal here: they tie the deep
n-well and the substrate in layout.} 0 -300 0 0 0.4 0.4 {}
T {PMOS lvt, source and n-well on VREFP (1.1 V): |Vth| 0.60 V at ss, -40 C leaves 0.5 V of overdrive with the gate at 0 V, and the gate at VDD
turns it off (Vgs = +0.45 V at 1.55 V). NMOS lvt, source and body on VREFN (0.5 V) in an isolated p-well: with the body at VSS, Vth rises
to 0.77 V at ss, -40 C and leaves 0.27 V of overdrive at VDD = 1.55 V, under the 0.3 V of R10; on the source, Vth is 0.71 V and 0.34 V remains.} 0 -160 0 0 0.3 0.3 {}
T {bit 9, MSBH: 256 units
(2.0 pF), 16/0.35 about
635 ohm, 4/0.15 about
600 ohm at ss, 105 C:
tau 2.5 ns (budget 3 ns)} 100 400 0 0 0.3 0.3 {}
T {bit 8, MSBL: 256 units,
sizes of bit 9;
the pre-set moves it} 400 400 0 0 0.3 0.3 {}
T {bit 7: 256 units,
the load of an
MSB half} 700 400 0 0 0.3 0.3 {}
T {bit 6: 128 units,
half size: 8/0.35,
2/0.15} 1000 400 0 0 0.3 0.3 {}
T {bit 5: 64 units,
a quarter: 4/0.35,
1/0.15} 1300 400 0 0 0.3 0.3 {}
T {bit 4: 32 units,
an eighth: 2/0.35,
0.5/0.15} 1600 400 0 0 0.3 0.3 {}
T {bit 3: 16 units,
1/0.35, minimum
NMOS 0.42/0.15} 1900 400 0 0 0.3 0.3 {}
T {bit 2: 8 units,
minimum sizes,
tau under 0.1 ns} 2200 400 0 0 0.3 0.3 {}
T {bit 1: 4 units,
minimum sizes} 2500 400 0 0 0.3 0.3 {}
T {bit 0: 2 units,
minimum sizes} 2800 400 0 0 0.3 0.3 {}
T {shift unit: 1 unit
(6 fF), minimum
sizes} 3100 400 0 0 0.3 0.3 {}
N 3480 70 3480 0 {}
N 3480 290 3480 360 {}
N 3440 100 3440 180 {}
N 3440 180 3440 260 {}
N 3400 180 3440 180 {}
N 3480 130 3480 180 {}
N 3480 180 3480 230 {}
N 3480 180 3540 180 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3460 100 0 0 {name=MPQ L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3460 260 0 0 {name=MNQ L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3480 100 0 1 {name=l45 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 3480 260 0 1 {name=l46 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 3400 180 0 0 {name=l47 sig_type=std_logic lab=INQ}
C {devices/lab_pin.sym} 3540 180 0 1 {name=l48 sig_type=std_logic lab=OUTQ}
C {devices/ipin.sym} 20 280 0 0 {name=p9 lab=INQ}
C {devices/opin.sym} 3300 280 0 0 {name=p10 lab=OUTQ}
T {quarter cell: half a
unit (4 fF), minimum
sizes} 3400 400 0 0 0.3 0.3 {}
