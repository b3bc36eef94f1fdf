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
T {VIN} -75 -26 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
T {SMP} -75 -6 0 0 0.2 0.2 {}
L 7 100 -10 80 -10 {}
T {VOUT} 75 -16 0 1 0.2 0.2 {}
L 7 0 -60 0 -40 {}
T {VDD} 4 -38 0 0 0.2 0.2 {}
L 7 0 60 0 40 {}
T {VSS} 4 24 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VIN dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=VOUT dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=SMP dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -80 84 0 0 0.25 0.25 {}
T {@name} -80 -84 0 0 0.25 0.25 {}
