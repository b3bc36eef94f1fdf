v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outsar_comparator: Schinkel double-tail comparator with an output SR latch (architecture.md, R8).
CLK high = compare: the first stage (MT1, MIP, MIN) discharges FN/FP from VDD, the second stage (MT2, latch,
MR1/MR2) regenerates LP/LN. CLK low = reset: FN = FP = VDD, LP = LN = 0, so SB = RB = 1 and the NAND latch
holds OUTP/OUTN. INP > INN: FN falls first, MR1 lets LP rise, SB falls, OUTP = 1, OUTN = 0.} -200 -420 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 -170 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -300 -110 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} -300 -80 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} -300 -50 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 -20 0 0 {name=p7 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCKP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MCKP: W=2, CLKB inverter pull-up; drives MT2's gate (about 8 fF) low-to-high in under 0.3 ns} 40 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=CLKB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MCKN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MCKN: W=2, CLKB pull-down; turns MT2 on within about 0.2 ns of CLK rising, so the second stage is ready before FN/FP reach Vthn} 340 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=CLKB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MT1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MT1: W=0.42 (minimum), first-stage tail switch; weak so FN/FP fall slowly against the second stage, which cuts the latch PMOS offset share at ss_cold (sensitivity 0.31 to 0.10); FN/FP have no added capacitor, their own 28 fF (pair drains, MR gates) integrate (T about 1.1 ns at ss_hot, noise 0.33 mV)} 640 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MIP L=0.5 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {MIP: lvt W=12 L=0.5 (6 um2): offset from both kit slopes (lvt vth0 5.456 mV.um, voff slope 0) is 3.15 mV for the pair; W/L=24 for moderate inversion (gm/I about 9, low noise per fF); lvt so CM 0.6 V works at ss_cold} 940 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=FN}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=INP}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=X}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MIN L=0.5 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {MIN: matched half of the input pair, a separate instance for its own mismatch draw; same size as MIP} 1240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=FP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=INN}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=X}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MP1: W=1, precharges FN to VDD in the 31 ns reset (tau under 1 ns); small to add little to FN} 40 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 220 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -20 250 0 0 {name=l22 lab=CLK}
C {devices/lab_pin.sym} 20 280 0 1 {name=l23 lab=FN}
C {devices/lab_pin.sym} 20 250 0 1 {name=l24 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MP2: W=1, precharges FP, matched to MP1} 340 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 220 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 280 250 0 0 {name=l26 lab=CLK}
C {devices/lab_pin.sym} 320 280 0 1 {name=l27 lab=FP}
C {devices/lab_pin.sym} 320 250 0 1 {name=l28 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=MT2 L=0.15 W=0.85 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MT2: W=0.85, second-stage tail (on while CLK high); strong enough that the latch PMOS run at a high overdrive when the latch takes over (low gm/I, low offset share), weak enough that the crowbar through MR keeps 0.48 pJ at tt} 1240 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l34 lab=CLKB}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l35 lab=Y}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l36 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MLP1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MLP1: W=1 L=0.15, latch pull-up of LP; offset sensitivity 0.15 mV/mV at tt (second largest share); longer L was tried and is too slow at ss_cold (docs/failures.md)} 40 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 470 0 1 {name=l37 lab=Y}
C {devices/lab_pin.sym} -20 500 0 0 {name=l38 lab=LN}
C {devices/lab_pin.sym} 20 530 0 1 {name=l39 lab=LP}
C {devices/lab_pin.sym} 20 500 0 1 {name=l40 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MLP2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MLP2: latch pull-up of LN, matched to MLP1} 340 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 470 0 1 {name=l41 lab=Y}
C {devices/lab_pin.sym} 280 500 0 0 {name=l42 lab=LP}
C {devices/lab_pin.sym} 320 530 0 1 {name=l43 lab=LN}
C {devices/lab_pin.sym} 320 500 0 1 {name=l44 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MLN1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MLN1: W=1, latch pull-down of LP (cross-coupled gm for regeneration); as strong as the PMOS so the trip point stays low} 640 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 470 0 1 {name=l45 lab=LP}
C {devices/lab_pin.sym} 580 500 0 0 {name=l46 lab=LN}
C {devices/lab_pin.sym} 620 530 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 620 500 0 1 {name=l48 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MLN2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MLN2: latch pull-down of LN, matched to MLN1} 940 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 470 0 1 {name=l49 lab=LN}
C {devices/lab_pin.sym} 880 500 0 0 {name=l50 lab=LP}
C {devices/lab_pin.sym} 920 530 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 920 500 0 1 {name=l52 lab=VSS}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 500 0 0 {name=MR1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {MR1: lvt W=2 L=0.5, holds LP low in reset and passes FN to the latch; lvt releases later (first-stage gain about 13), W=2 lowers the latch PMOS share of the offset (sensitivity 0.20 to 0.15), lvt has no voff slope} 1240 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l53 lab=LP}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l54 lab=FN}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l56 lab=VSS}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 500 0 0 {name=MR2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {MR2: lvt W=2 L=0.5, matched to MR1, on LN from FP} 1540 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l57 lab=LN}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l58 lab=FP}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l60 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MSP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MSP: W=2 against MSN W=0.5: LP-to-SB inverter with a high trip point, so a latch still near its metastable point does not set the SR latch} 40 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 720 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} -20 750 0 0 {name=l62 lab=LP}
C {devices/lab_pin.sym} 20 780 0 1 {name=l63 lab=SB}
C {devices/lab_pin.sym} 20 750 0 1 {name=l64 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=MSN L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MSN: W=0.5, weak pull-down of SB (high trip point); still drives one NAND input in about 0.2 ns} 340 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 720 0 1 {name=l65 lab=SB}
C {devices/lab_pin.sym} 280 750 0 0 {name=l66 lab=LP}
C {devices/lab_pin.sym} 320 780 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 320 750 0 1 {name=l68 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=MRP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MRP: LN-to-RB inverter pull-up, matched to MSP} 640 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 720 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 580 750 0 0 {name=l70 lab=LN}
C {devices/lab_pin.sym} 620 780 0 1 {name=l71 lab=RB}
C {devices/lab_pin.sym} 620 750 0 1 {name=l72 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=MRN L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MRN: LN-to-RB inverter pull-down, matched to MSN} 940 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 720 0 1 {name=l73 lab=RB}
C {devices/lab_pin.sym} 880 750 0 0 {name=l74 lab=LN}
C {devices/lab_pin.sym} 920 780 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 920 750 0 1 {name=l76 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MA1 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MA1: W=1.5, OUTP = NAND(SB, OUTN) pull-up from SB; drives 10 fF plus the other NAND in about 0.3 ns} 40 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 970 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l78 lab=SB}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l79 lab=OUTP}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l80 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MA2 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MA2: W=1.5, OUTP pull-up from OUTN (the hold loop)} 340 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 970 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l82 lab=OUTN}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l83 lab=OUTP}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l84 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MA3 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MA3: W=1.5, upper NMOS of the OUTP NAND stack (gate SB); 1.5 so the two-high stack pulls 10 fF down in about 0.3 ns} 640 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 970 0 1 {name=l85 lab=OUTP}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l86 lab=SB}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l87 lab=NA}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l88 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MA4 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MA4: W=1.5, lower NMOS of the OUTP NAND stack (gate OUTN)} 940 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 970 0 1 {name=l89 lab=NA}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l90 lab=OUTN}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l92 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=MB1 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MB1: W=1.5, OUTN = NAND(RB, OUTP) pull-up from RB, mirror of MA1} 40 1190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l94 lab=RB}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l95 lab=OUTN}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l96 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 300 1250 0 0 {name=MB2 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MB2: W=1.5, OUTN pull-up from OUTP, mirror of MA2} 340 1190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1220 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l98 lab=OUTP}
C {devices/lab_pin.sym} 320 1280 0 1 {name=l99 lab=OUTN}
C {devices/lab_pin.sym} 320 1250 0 1 {name=l100 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=MB3 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MB3: W=1.5, upper NMOS of the OUTN NAND stack (gate RB), mirror of MA3} 640 1190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1220 0 1 {name=l101 lab=OUTN}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l102 lab=RB}
C {devices/lab_pin.sym} 620 1280 0 1 {name=l103 lab=NB}
C {devices/lab_pin.sym} 620 1250 0 1 {name=l104 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 900 1250 0 0 {name=MB4 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MB4: W=1.5, lower NMOS of the OUTN NAND stack (gate OUTP), mirror of MA4} 940 1190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1220 0 1 {name=l105 lab=NB}
C {devices/lab_pin.sym} 880 1250 0 0 {name=l106 lab=OUTP}
C {devices/lab_pin.sym} 920 1280 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 920 1250 0 1 {name=l108 lab=VSS}
