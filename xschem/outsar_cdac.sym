v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 7 -100 -40 -80 -40 {}
T {BP[9:0]} -75 -46 0 0 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
T {BN[9:0]} -75 -26 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
T {BPU} -75 -6 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
T {BNU} -75 14 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
T {BPQ} -75 34 0 0 0.2 0.2 {}
L 7 -100 50 -80 50 {}
T {BNQ} -75 44 0 0 0.2 0.2 {}
L 7 100 -20 80 -20 {}
T {TOPP} 75 -26 0 1 0.2 0.2 {}
L 7 100 0 80 0 {}
T {TOPN} 75 -6 0 1 0.2 0.2 {}
L 7 0 80 0 60 {}
T {VREFN} 4 44 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=TOPP dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=TOPN dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=BP[9:0] dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=BN[9:0] dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=VREFN dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=BPU dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=BNU dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=BPQ dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=BNQ dir=in}
T {@symname} -80 104 0 0 0.25 0.25 {}
T {@name} -80 -84 0 0 0.25 0.25 {}
