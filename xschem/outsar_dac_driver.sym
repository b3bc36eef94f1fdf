v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 7 -100 -20 -80 -20 {}
T {IN[9:0]} -75 -26 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
T {INU} -75 -6 0 0 0.2 0.2 {}
L 7 100 -20 80 -20 {}
T {OUT[9:0]} 75 -26 0 1 0.2 0.2 {}
L 7 100 0 80 0 {}
T {OUTU} 75 -6 0 1 0.2 0.2 {}
L 7 -100 20 -80 20 {}
T {INQ} -75 14 0 0 0.2 0.2 {}
L 7 100 20 80 20 {}
T {OUTQ} 75 14 0 1 0.2 0.2 {}
L 7 -20 -60 -20 -40 {}
T {VREFP} -16 -38 0 0 0.2 0.2 {}
L 7 20 -60 20 -40 {}
T {VDD} 24 -38 0 0 0.2 0.2 {}
L 7 -20 60 -20 40 {}
T {VREFN} -16 24 0 0 0.2 0.2 {}
L 7 20 60 20 40 {}
T {VSS} 24 24 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IN[9:0] dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT[9:0] dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VREFP dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=VREFN dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=VDD dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=INU dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUTU dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=INQ dir=in}
B 5 97.5 17.5 102.5 22.5 {name=OUTQ dir=out}
T {@symname} -80 84 0 0 0.25 0.25 {}
T {@name} -80 -84 0 0 0.25 0.25 {}
