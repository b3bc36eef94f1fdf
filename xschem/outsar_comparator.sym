v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 7 -100 -30 -80 -30 {}
T {INP} -75 -36 0 0 0.2 0.2 {}
L 7 -100 -10 -80 -10 {}
T {INN} -75 -16 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
T {CLK} -75 4 0 0 0.2 0.2 {}
L 7 100 -20 80 -20 {}
T {OUTP} 75 -26 0 1 0.2 0.2 {}
L 7 100 0 80 0 {}
T {OUTN} 75 -6 0 1 0.2 0.2 {}
L 7 0 -70 0 -50 {}
T {VDD} 4 -48 0 0 0.2 0.2 {}
L 7 0 70 0 50 {}
T {VSS} 4 34 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INP dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=INN dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=CLK dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=OUTN dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} -80 94 0 0 0.25 0.25 {}
T {@name} -80 -94 0 0 0.25 0.25 {}
