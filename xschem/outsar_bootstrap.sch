v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outsar_bootstrap: clock-boosting NMOS sampling switch (Abo and Gray style), one a side.
SMP high = track (MS on, gate at VIN + VDD), SMP low = hold (MS gate at VSS, CB recharged to VDD).
Internal nets: SMPB (inverted SMP), SMPD (SMPB inverted again: SMP with slow edges), G (switch gate), BT / BB (boost
capacitor top / bottom), X (gate of M3), N7, N6, NG1 (gate of M1), NS.
Hold start: M1 (early, through MI5) pulls BB down while M8 (on SMPD) still holds M3 on, so G and BT follow BB down
as one stack; only then does X rise and M6, M6C, M6B take G to VSS (design review R9).} -300 -260 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VOUT}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=SMP}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MI1: W=0.42 pull-up of the local SMP inverter (SMPB: M6, M8P, MI7, MI8); small, so little charge kick on SMPB} -60 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=SMP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=SMPB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MI2: W=0.42 minimum pull-down of the SMP inverter} -60 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=SMPB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=SMP}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MC L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MC: NMOS capacitor 2 x 2 um (about 35 fF while SMPB is high) on SMPB: swamps the inverter's kick at the SMP rise
(SMPB 2 to 4 mV over VDD at ff) and lets M6 come on over about 1 ns, after M1} -60 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=SMPB}
C {devices/lab_pin.sym} 20 430 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M9: W=0.42, gate on SMPD: holds X at VDD in hold so M3 is off; late (SMPD), so M3 stays on while BB falls at hold start
and M9 does not push BB up through M8P} 240 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=SMPD}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=X}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M8 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M8: W=0.42 L=1, gate on SMPD: pulls X to BB in track (M3 Vgs = -VDD) and keeps it there at hold start until BB is down; slow on purpose, so M3 opens over about 0.5 ns and M1 can hold BB
(a short M8 opened M3 too fast: BB went 0.47 V past the rail)} 240 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 170 0 1 {name=l13 lab=X}
C {devices/lab_pin.sym} 280 200 0 0 {name=l14 lab=SMPD}
C {devices/lab_pin.sym} 320 230 0 1 {name=l15 lab=BB}
C {devices/lab_pin.sym} 320 200 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M2: W=2 recharges CB to VDD in hold (tau about 5 ns from empty at ss_cold); n-well on BT, the highest node} 540 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=G}
C {devices/lab_pin.sym} 620 30 0 1 {name=l19 lab=BT}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 lab=BT}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M3: W=4 connects BT to G in track; lifts the switch gate (about 50 fF) in under 1 ns} 540 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 170 0 1 {name=l21 lab=BT}
C {devices/lab_pin.sym} 580 200 0 0 {name=l22 lab=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l23 lab=G}
C {devices/lab_pin.sym} 620 200 0 1 {name=l24 lab=BT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=CB model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
T {CB: MIM 22.5 x 22.5 um = 1.03 pF, about 10x the load it lifts (G, BT: about 0.1 pF),
so the gate gets about 0.92 VDD over VIN; bottom plate (c1, metal3) on BB, the driven node} 840 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 70 0 1 {name=l25 lab=BT}
C {devices/lab_pin.sym} 900 130 0 1 {name=l26 lab=BB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=CBB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {CBB: MIM 10 x 10 um = 0.21 pF, BB to VSS: holds BB near VSS while G charges and, with M4, sets how fast BB
and G rise (slower than VOUT, R9)} 840 440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 370 0 1 {name=l47 lab=BB}
C {devices/lab_pin.sym} 900 430 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M4: W=0.42 L=1 puts BB on VIN in track; weak so BB (and G = BB + 0.95 VDD) rise slower than VOUT (R9 stress)} 1140 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l27 lab=VIN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l28 lab=G}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l29 lab=BB}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M1 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M1: W=8 (was 4: BB dipped 50 mV) holds BB at VSS while the gate charge is drawn at track start, discharges BB (0.2 pF + CB stack) in hold} 1140 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l31 lab=BB}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l32 lab=NG1}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M7: W=4 gate on VDD, shields M6 from the boosted gate (G up to VIN + VDD); wide, so it carries M6's current at low overdrive} 1440 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l35 lab=G}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l37 lab=N7}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M6: W=1 L=0.15 turns the switch off in hold; W=1 for toff (4.6 ns at ss_hot, 5.5 ns with W=0.42 and the late M6C);
BB and the stack fall first, so M7's Vds stays under VDD (W=2 gave BB 0.07 V below VSS)} 1440 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l39 lab=N7}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l40 lab=SMPB}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MI3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MI3: W=0.42 pull-up of NG1 on N7 low: keeps M1 on at track start until G is up (with MI4, MI6)} 1440 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l54 lab=N7}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l55 lab=NG1}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=MI4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MI4: W=0.42 pull-down on N7: M1 stays on at track start until G (so N7) is up, no BB undershoot} 1440 760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l57 lab=NG1}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l58 lab=N7}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l59 lab=NS}
C {devices/lab_pin.sym} 1520 700 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=MI6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MI6: W=0.42 series pull-down on SMP: NG1 = NOT N7 gated by SMP; M1 goes off only in track and once N7 (G) is up} 1740 760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l65 lab=NS}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l66 lab=SMP}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MS L=0.15 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MS: W=16 (2 fingers of 8) L=0.15 sampling switch: about 105 ohm at ss_hot, VIN = 1.25 V (limit 240);
standard Vt for hold leakage; VOUT on the shared middle drain (less junction leakage)} 1740 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l43 lab=VOUT}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l44 lab=G}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l45 lab=VIN}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MCP L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MCP: PMOS capacitor 4 x 4 um (about 0.14 pF while SMPB is low) on SMPB, the low-state partner of MC: holds SMPB at VSS against the kick at the SMP fall} -60 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l70 lab=SMPB}
C {devices/lab_pin.sym} 20 630 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=M6C L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M6C: W=2 upper device of the strong hold pull-down, gate on X: on only once X is high (hold, after BB is down) and
still on at track start until X falls, so G is held while X's fall couples through M3 (G dipped 22 mV with the gate on SMPB)} 2040 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l73 lab=N7}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l74 lab=X}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l75 lab=N6}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=M6B L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M6B: W=2 lower device of the strong hold pull-down (NG1): holds G at VSS in hold against VIN steps;
W=2 with M6C: W=4 pulled G down ahead of BB at ff_cold} 2040 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l77 lab=N6}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l78 lab=NG1}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 200 0 0 {name=CN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {CN: MIM 5 x 5 um (about 55 fF) NG1 to VSS: swamps the kicks from N7 (MI3, MI4) so NG1 stays within 2 mV of the
rails, and sets, with MI5, M1's turn-on at hold start (about 1 ns)} 2340 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 170 0 1 {name=l81 lab=NG1}
C {devices/lab_pin.sym} 2400 230 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 500 0 0 {name=CX model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {CX: MIM 4 x 4 um (about 35 fF) X to VDD: swamps the gate kicks of M8, M9 and M8P (X was 2.06 V)
and slows M3's opening, so M1 holds BB} 2340 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 470 0 1 {name=l83 lab=X}
C {devices/lab_pin.sym} 2400 530 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 450 0 0 {name=MI5 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MI5: W=0.42 L=0.5 pull-up of NG1 on SMP low: M1 comes on about 1 ns into hold without waiting for N7 (MI3 alone was
late at -40 C: BT - G 2.11 V); L=0.15 was too fast (BB down before X, M4 2.5 V), L=1 too slow} 1740 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1780 450 0 0 {name=l86 lab=SMP}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l87 lab=NG1}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 450 0 0 {name=M8P L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M8P: W=1.5 PMOS (gate SMPB, n-well on VDD) in parallel with M8: keeps X on BB in track up to VIN = 1.34 V
(M8 alone stops near VDD - Vt: X lagged BB by 0.2 V and BT - X reached 2.08 V at ff_cold)} 240 510 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 420 0 1 {name=l89 lab=BB}
C {devices/lab_pin.sym} 280 450 0 0 {name=l90 lab=SMPB}
C {devices/lab_pin.sym} 320 480 0 1 {name=l91 lab=X}
C {devices/lab_pin.sym} 320 450 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MI7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {MI7: W=0.42 pull-up of the second inverter, SMPD = NOT SMPB: a copy of SMP with SMPB's slow (about 1 ns) edges for M8 and M9,
so the 0.2 ns SMP edge no longer kicks X past VDD} -60 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 770 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l94 lab=SMPB}
C {devices/lab_pin.sym} 20 830 0 1 {name=l95 lab=SMPD}
C {devices/lab_pin.sym} 20 800 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MI8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MI8: W=0.42 minimum pull-down of the second inverter (SMPD)} -60 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 970 0 1 {name=l97 lab=SMPD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l98 lab=SMPB}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=CD model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {CD: MIM 4 x 4 um (about 35 fF) SMPD to VSS: slows SMPD's edges to about 1 ns, so M8 and M9 do not kick X or G past the rails} 240 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 770 0 1 {name=l101 lab=SMPD}
C {devices/lab_pin.sym} 300 830 0 1 {name=l102 lab=VSS}
