v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outsar_dac_driver: eleven inverters, one per bottom-plate line of one capacitor array
(ten bits and the shift unit).
OUT = VREFP when IN is low, VREFN when IN is high (the logic drives DP = ~BP, design review R1).
PMOS: pfet_01v8_lvt, source and n-well on VREFP (1.1 V): |Vth| 0.60 V at ss, -40 C, so 0.5 V of overdrive
with the gate at 0 V; off with the gate at VDD (Vgs = +0.45 V at 1.55 V).
NMOS: nfet_01v8_lvt, source and body on VREFN (0.5 V) in an isolated p-well (deep n-well in layout): with the
body at VSS the body effect lifts Vth to 0.77 V at ss, -40 C and leaves 0.27 V of overdrive at VDD = 1.55 V,
under the 0.3 V of design review R10; with the body on the source Vth is 0.71 V and 0.34 V remains.
Sizes follow the load: a 256-unit line is 1.54 pF; 16/0.35 PMOS about 635 ohm and 4/0.15 NMOS about 600 ohm at
ss, 105 C give tau near 1 ns (budget 3 ns). Lower bits scale with their capacitors down to the minimum.
VDD and VSS are the supply and substrate of the cell: they tie the deep n-well and the substrate in layout
and carry no device terminal in this schematic.} -400 -500 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=IN[9:0]}
C {devices/opin.sym} -400 -60 0 0 {name=p2 lab=OUT[9:0]}
C {devices/iopin.sym} -400 -20 0 0 {name=p3 lab=VREFP}
C {devices/iopin.sym} -400 20 0 0 {name=p4 lab=VREFN}
C {devices/iopin.sym} -400 60 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=VSS}
C {devices/ipin.sym} -400 140 0 0 {name=p7 lab=INU}
C {devices/opin.sym} -400 180 0 0 {name=p8 lab=OUTU}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP9 L=0.35 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=lgp9 lab=IN[9]}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lsp9 lab=VREFP}
C {devices/lab_pin.sym} 20 0 0 1 {name=lbp9 lab=VREFP}
C {devices/lab_pin.sym} 20 30 0 1 {name=ldp9 lab=OUT[9]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=MN9 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 120 0 0 {name=lgn9 lab=IN[9]}
C {devices/lab_pin.sym} 20 90 0 1 {name=ldn9 lab=OUT[9]}
C {devices/lab_pin.sym} 20 120 0 1 {name=lbn9 lab=VREFN}
C {devices/lab_pin.sym} 20 150 0 1 {name=lsn9 lab=VREFN}
T {bit 9: MSBH, 256 units (1.54 pF): full size, tau about 1 ns at ss} -40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MP8 L=0.35 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 0 0 0 {name=lgp8 lab=IN[8]}
C {devices/lab_pin.sym} 280 -30 0 1 {name=lsp8 lab=VREFP}
C {devices/lab_pin.sym} 280 0 0 1 {name=lbp8 lab=VREFP}
C {devices/lab_pin.sym} 280 30 0 1 {name=ldp8 lab=OUT[8]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 120 0 0 {name=MN8 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 120 0 0 {name=lgn8 lab=IN[8]}
C {devices/lab_pin.sym} 280 90 0 1 {name=ldn8 lab=OUT[8]}
C {devices/lab_pin.sym} 280 120 0 1 {name=lbn8 lab=VREFN}
C {devices/lab_pin.sym} 280 150 0 1 {name=lsn8 lab=VREFN}
T {bit 8: MSBL, 256 units: same as MSBH, the pre-set moves it} 220 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MP7 L=0.35 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 0 0 0 {name=lgp7 lab=IN[7]}
C {devices/lab_pin.sym} 540 -30 0 1 {name=lsp7 lab=VREFP}
C {devices/lab_pin.sym} 540 0 0 1 {name=lbp7 lab=VREFP}
C {devices/lab_pin.sym} 540 30 0 1 {name=ldp7 lab=OUT[7]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 120 0 0 {name=MN7 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 120 0 0 {name=lgn7 lab=IN[7]}
C {devices/lab_pin.sym} 540 90 0 1 {name=ldn7 lab=OUT[7]}
C {devices/lab_pin.sym} 540 120 0 1 {name=lbn7 lab=VREFN}
C {devices/lab_pin.sym} 540 150 0 1 {name=lsn7 lab=VREFN}
T {bit 7: 256 units: same load as an MSB half} 480 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MP6 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 0 0 0 {name=lgp6 lab=IN[6]}
C {devices/lab_pin.sym} 800 -30 0 1 {name=lsp6 lab=VREFP}
C {devices/lab_pin.sym} 800 0 0 1 {name=lbp6 lab=VREFP}
C {devices/lab_pin.sym} 800 30 0 1 {name=ldp6 lab=OUT[6]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 120 0 0 {name=MN6 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 120 0 0 {name=lgn6 lab=IN[6]}
C {devices/lab_pin.sym} 800 90 0 1 {name=ldn6 lab=OUT[6]}
C {devices/lab_pin.sym} 800 120 0 1 {name=lbn6 lab=VREFN}
C {devices/lab_pin.sym} 800 150 0 1 {name=lsn6 lab=VREFN}
T {bit 6: 128 units: half the MSB-half driver} 740 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MP5 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 0 0 0 {name=lgp5 lab=IN[5]}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=lsp5 lab=VREFP}
C {devices/lab_pin.sym} 1060 0 0 1 {name=lbp5 lab=VREFP}
C {devices/lab_pin.sym} 1060 30 0 1 {name=ldp5 lab=OUT[5]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 120 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 120 0 0 {name=lgn5 lab=IN[5]}
C {devices/lab_pin.sym} 1060 90 0 1 {name=ldn5 lab=OUT[5]}
C {devices/lab_pin.sym} 1060 120 0 1 {name=lbn5 lab=VREFN}
C {devices/lab_pin.sym} 1060 150 0 1 {name=lsn5 lab=VREFN}
T {bit 5: 64 units: a quarter} 1000 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MP4 L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 0 0 0 {name=lgp4 lab=IN[4]}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=lsp4 lab=VREFP}
C {devices/lab_pin.sym} 1320 0 0 1 {name=lbp4 lab=VREFP}
C {devices/lab_pin.sym} 1320 30 0 1 {name=ldp4 lab=OUT[4]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 120 0 0 {name=MN4 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 120 0 0 {name=lgn4 lab=IN[4]}
C {devices/lab_pin.sym} 1320 90 0 1 {name=ldn4 lab=OUT[4]}
C {devices/lab_pin.sym} 1320 120 0 1 {name=lbn4 lab=VREFN}
C {devices/lab_pin.sym} 1320 150 0 1 {name=lsn4 lab=VREFN}
T {bit 4: 32 units: an eighth} 1260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 0 0 0 {name=MP3 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 0 0 0 {name=lgp3 lab=IN[3]}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=lsp3 lab=VREFP}
C {devices/lab_pin.sym} 1580 0 0 1 {name=lbp3 lab=VREFP}
C {devices/lab_pin.sym} 1580 30 0 1 {name=ldp3 lab=OUT[3]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 120 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 120 0 0 {name=lgn3 lab=IN[3]}
C {devices/lab_pin.sym} 1580 90 0 1 {name=ldn3 lab=OUT[3]}
C {devices/lab_pin.sym} 1580 120 0 1 {name=lbn3 lab=VREFN}
C {devices/lab_pin.sym} 1580 150 0 1 {name=lsn3 lab=VREFN}
T {bit 3: 16 units: minimum NMOS width} 1520 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 0 0 0 {name=MP2 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 0 0 0 {name=lgp2 lab=IN[2]}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=lsp2 lab=VREFP}
C {devices/lab_pin.sym} 1840 0 0 1 {name=lbp2 lab=VREFP}
C {devices/lab_pin.sym} 1840 30 0 1 {name=ldp2 lab=OUT[2]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 120 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 120 0 0 {name=lgn2 lab=IN[2]}
C {devices/lab_pin.sym} 1840 90 0 1 {name=ldn2 lab=OUT[2]}
C {devices/lab_pin.sym} 1840 120 0 1 {name=lbn2 lab=VREFN}
C {devices/lab_pin.sym} 1840 150 0 1 {name=lsn2 lab=VREFN}
T {bit 2: 8 units: minimum sizes, tau under 0.1 ns} 1780 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 0 0 0 {name=MP1 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2060 0 0 0 {name=lgp1 lab=IN[1]}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=lsp1 lab=VREFP}
C {devices/lab_pin.sym} 2100 0 0 1 {name=lbp1 lab=VREFP}
C {devices/lab_pin.sym} 2100 30 0 1 {name=ldp1 lab=OUT[1]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 120 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2060 120 0 0 {name=lgn1 lab=IN[1]}
C {devices/lab_pin.sym} 2100 90 0 1 {name=ldn1 lab=OUT[1]}
C {devices/lab_pin.sym} 2100 120 0 1 {name=lbn1 lab=VREFN}
C {devices/lab_pin.sym} 2100 150 0 1 {name=lsn1 lab=VREFN}
T {bit 1: 4 units: minimum sizes} 2040 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 0 0 0 {name=MP0 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 0 0 0 {name=lgp0 lab=IN[0]}
C {devices/lab_pin.sym} 2360 -30 0 1 {name=lsp0 lab=VREFP}
C {devices/lab_pin.sym} 2360 0 0 1 {name=lbp0 lab=VREFP}
C {devices/lab_pin.sym} 2360 30 0 1 {name=ldp0 lab=OUT[0]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 120 0 0 {name=MN0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 120 0 0 {name=lgn0 lab=IN[0]}
C {devices/lab_pin.sym} 2360 90 0 1 {name=ldn0 lab=OUT[0]}
C {devices/lab_pin.sym} 2360 120 0 1 {name=lbn0 lab=VREFN}
C {devices/lab_pin.sym} 2360 150 0 1 {name=lsn0 lab=VREFN}
T {bit 0: 2 units: minimum sizes} 2300 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 0 0 0 {name=MPU L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2580 0 0 0 {name=lgpu lab=INU}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=lspu lab=VREFP}
C {devices/lab_pin.sym} 2620 0 0 1 {name=lbpu lab=VREFP}
C {devices/lab_pin.sym} 2620 30 0 1 {name=ldpu lab=OUTU}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 120 0 0 {name=MNU L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2580 120 0 0 {name=lgnu lab=INU}
C {devices/lab_pin.sym} 2620 90 0 1 {name=ldnu lab=OUTU}
C {devices/lab_pin.sym} 2620 120 0 1 {name=lbnu lab=VREFN}
C {devices/lab_pin.sym} 2620 150 0 1 {name=lsnu lab=VREFN}
T {shift unit: 1 unit (6 fF), minimum sizes} 2560 190 0 0 0.2 0.2 {}
