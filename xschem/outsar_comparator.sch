v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 0 2580 0 {}
N 100 560 2580 560 {}
N 220 70 220 0 {}
N 220 470 220 560 {}
N 180 100 180 270 {}
N 180 270 180 440 {}
N 100 270 180 270 {}
N 220 130 220 200 {}
N 220 200 220 410 {}
N 220 200 300 200 {}
N 500 70 500 0 {}
N 680 70 680 0 {}
N 590 470 590 560 {}
N 500 130 500 210 {}
N 500 210 500 250 {}
N 680 130 680 150 {}
N 680 150 680 250 {}
N 500 310 500 350 {}
N 500 350 590 350 {}
N 680 310 680 350 {}
N 680 350 590 350 {}
N 590 350 590 410 {}
N 400 280 460 280 {}
N 720 280 800 280 {}
N 1250 70 1250 0 {}
N 1190 470 1190 560 {}
N 1310 470 1310 560 {}
N 1020 470 1020 560 {}
N 1480 470 1480 560 {}
N 1250 130 1250 160 {}
N 1190 160 1250 160 {}
N 1250 160 1310 160 {}
N 1190 160 1190 190 {}
N 1310 160 1310 190 {}
N 1190 250 1190 340 {}
N 1190 340 1190 410 {}
N 1310 250 1310 300 {}
N 1310 300 1310 410 {}
N 1230 220 1230 300 {}
N 1230 300 1230 440 {}
N 1230 300 1310 300 {}
N 1270 220 1270 340 {}
N 1270 340 1270 440 {}
N 1190 340 1270 340 {}
N 1020 410 1100 410 {}
N 1100 410 1190 410 {}
N 1480 410 1400 410 {}
N 1400 410 1310 410 {}
N 500 210 940 210 {}
N 940 210 940 440 {}
N 940 440 980 440 {}
N 680 150 840 150 {}
N 840 150 840 40 {}
N 840 40 1580 40 {}
N 1580 40 1580 440 {}
N 1580 440 1520 440 {}
N 1700 70 1700 0 {}
N 1880 70 1880 0 {}
N 2060 70 2060 0 {}
N 2220 70 2220 0 {}
N 2400 70 2400 0 {}
N 2580 70 2580 0 {}
N 1700 470 1700 560 {}
N 1880 470 1880 560 {}
N 2400 470 2400 560 {}
N 2580 470 2580 560 {}
N 1270 340 1660 340 {}
N 1660 100 1660 340 {}
N 1660 340 1660 440 {}
N 1700 130 1700 250 {}
N 1700 250 1700 410 {}
N 1700 250 1840 250 {}
N 1840 100 1840 250 {}
N 1840 250 1840 300 {}
N 1880 130 1880 160 {}
N 1880 160 1880 220 {}
N 1880 220 1880 270 {}
N 2060 130 2060 160 {}
N 2060 160 1880 160 {}
N 1880 330 1880 410 {}
N 2100 100 2100 240 {}
N 2100 240 2100 380 {}
N 2100 380 1920 380 {}
N 1920 380 1920 440 {}
N 2580 130 2580 250 {}
N 2580 250 2580 410 {}
N 2580 250 2440 250 {}
N 2440 100 2440 250 {}
N 2440 250 2440 300 {}
N 2400 130 2400 160 {}
N 2400 160 2400 240 {}
N 2400 240 2400 270 {}
N 2220 130 2220 160 {}
N 2220 160 2400 160 {}
N 2400 330 2400 410 {}
N 2180 100 2180 220 {}
N 2180 220 2180 380 {}
N 2180 380 2360 380 {}
N 2360 380 2360 440 {}
N 1880 220 2180 220 {}
N 2400 240 2100 240 {}
N 1310 410 1400 410 {}
N 1400 410 1400 620 {}
N 1400 620 2680 620 {}
N 2680 620 2680 340 {}
N 2680 340 2620 340 {}
N 2620 100 2620 340 {}
N 2620 340 2620 440 {}
C {devices/ipin.sym} 400 280 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 800 280 0 1 {name=p2 lab=INN}
C {devices/ipin.sym} 100 270 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} 2760 160 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} 2760 200 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} 100 0 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} 100 560 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MCKP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=MCKN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 570 440 0 0 {name=MT1 L=0.6 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 280 0 0 {name=MIP L=0.5 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 280 0 1 {name=MIN L=0.5 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 100 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 1 {name=MP2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1230 100 0 0 {name=MT2 L=0.15 W=0.85 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1210 220 0 1 {name=MLP1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1290 220 0 0 {name=MLP2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1210 440 0 1 {name=MLN1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1290 440 0 0 {name=MLN2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 440 0 0 {name=MR1 L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 440 0 1 {name=MR2 L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 100 0 0 {name=MSP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=MSN L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2600 100 0 1 {name=MRP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 440 0 1 {name=MRN L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1860 100 0 0 {name=MA1 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2080 100 0 1 {name=MA2 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1860 300 0 0 {name=MA3 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 440 0 1 {name=MA4 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2420 100 0 1 {name=MB1 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=MB2 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2420 300 0 1 {name=MB3 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2380 440 0 0 {name=MB4 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 100 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 440 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 200 0 1 {name=l3 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 500 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 100 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 280 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 280 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 590 440 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 100 0 0 {name=l9 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 720 100 0 1 {name=l10 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 550 440 0 0 {name=l11 sig_type=std_logic lab=CLK}
C {devices/lab_wire.sym} 640 350 0 0 {name=l12 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1250 100 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1210 100 0 0 {name=l14 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1190 220 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1310 220 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1190 440 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1310 440 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 440 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1290 160 0 0 {name=l21 sig_type=std_logic lab=Y}
C {devices/lab_wire.sym} 1150 410 0 0 {name=l22 sig_type=std_logic lab=LP}
C {devices/lab_wire.sym} 1370 410 0 0 {name=l23 sig_type=std_logic lab=LN}
C {devices/lab_wire.sym} 900 210 0 0 {name=l24 sig_type=std_logic lab=FN}
C {devices/lab_wire.sym} 1000 40 0 0 {name=l25 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1700 100 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 100 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 100 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2400 100 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 440 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 440 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2400 440 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2580 440 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2400 300 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1880 390 0 0 {name=l38 sig_type=std_logic lab=NA}
C {devices/lab_wire.sym} 2400 390 0 0 {name=l39 sig_type=std_logic lab=NB}
C {devices/lab_wire.sym} 1780 250 0 0 {name=l40 sig_type=std_logic lab=SB}
C {devices/lab_wire.sym} 2520 250 0 0 {name=l41 sig_type=std_logic lab=RB}
C {devices/lab_wire.sym} 1980 160 0 0 {name=l42 sig_type=std_logic lab=OUTP}
C {devices/lab_wire.sym} 2320 160 0 0 {name=l43 sig_type=std_logic lab=OUTN}
T {Double-tail comparator with an output SR latch. CLK high compares: FN, FP fall from VDD at rates set by INP, INN, and the latch
regenerates LP, LN. CLK low resets: FN = FP = VDD, LP = LN = 0, SB = RB = 1, and the NAND latch holds OUTP, OUTN.} 100 -330 0 0 0.4 0.4 {}
T {MCKP, MCKN 2/0.15: CLKB drives
MT2 (8 fF) in 0.2 ns, so the second
stage is ready before FN, FP fall} 100 -190 0 0 0.3 0.3 {}
T {MP1, MP2 1/0.15: precharge FN, FP in
the 31 ns reset (tau < 1 ns), small to
add little capacitance to FN, FP} 440 -190 0 0 0.3 0.3 {}
T {MT2 0.85/0.15: strong enough for a high latch PMOS
overdrive (low offset share); its crowbar through MR1,
MR2 until FN, FP fall is most of the energy a decision.
MLP1, MLP2 1/0.15: offset sensitivity 0.15 mV/mV
(second largest share); longer L was too slow at ss_cold} 960 -190 0 0 0.3 0.3 {}
T {MSP, MRP 2/0.15 against MSN, MRN 0.5/0.15: a high trip point, so a latch
near its metastable point does not set the SR latch.
MA1 to MB4 1.5/0.15: a NAND drives 10 fF and the other NAND
in about 0.3 ns with its two-high NMOS stack} 1680 -190 0 0 0.3 0.3 {}
T {MIP, MIN lvt 12/0.5, nf=4: 6 um2 gives 3.15 mV pair offset;
W/L = 24 for moderate inversion (gm/I about 9);
lvt, so a 0.6 V common mode works at ss_cold.
MT1 0.42/0.6: FN, FP fall slowly against the second
stage, which cuts the latch PMOS offset share at ss_cold,
most at 1.1 V common mode where MT1 sets the current
(0.42 to 0.18 mV/mV against L=0.15); FN, FP integrate on
their own 28 fF (2.9 ns at ss_hot, 0.28 mV noise)} 400 660 0 0 0.3 0.3 {}
T {MR1, MR2 lvt 1.5/0.5: hold LP, LN low in reset and pass FN, FP
to the latch; lvt releases later (first-stage gain about 13)
and has no voff slope. W = 2 cut the latch PMOS share (0.20
to 0.15), but on the layout its gates on FN, FP keep the
crowbar through MT2 on longer: 1.5 saves 0.04 pJ at tt for
0.6 mV more offset sigma at ss_cold (4.36 mV, within 4.5).
MLN1, MLN2 1/0.15: as strong as the PMOS, so the trip point
stays low} 960 660 0 0 0.3 0.3 {}
