v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=inout}
L 4 -80 -20 -60 -20 {}
T {A} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=inout}
L 4 60 0 80 0 {}
T {Y} 45 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=P dir=inout}
L 4 -80 20 -60 20 {}
T {P} -55 14 0 0 0.2 0.2 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDDD dir=inout}
L 4 -20 -60 -20 -40 {}
T {VDDD} -35 -38 0 0 0.2 0.2 {}
B 5 17.5 -62.5 22.5 -57.5 {name=VDD dir=inout}
L 4 20 -60 20 -40 {}
T {VDD} 10 -38 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 0 40 0 60 {}
T {VSS} -10 26 0 0 0.2 0.2 {}
T {@name} -60 -55 0 0 0.2 0.2 {}
T {@symname} -60 45 0 0 0.2 0.2 {}
