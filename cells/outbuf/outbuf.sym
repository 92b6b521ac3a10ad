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
B 5 -82.5 -22.5 -77.5 -17.5 {name=Z dir=inout}
L 4 -80 -20 -60 -20 {}
T {Z} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=inout}
L 4 60 0 80 0 {}
T {OUT} 25 -6 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=PD dir=inout}
L 4 -80 0 -60 0 {}
T {PD} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=IBP dir=inout}
L 4 -80 20 -60 20 {}
T {IBP} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=IBN dir=inout}
L 4 -80 40 -60 40 {}
T {IBN} -55 34 0 0 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 -60 0 -40 {}
T {VDD} 5 -38 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 0 40 0 60 {}
T {VSS} 5 26 0 0 0.2 0.2 {}
T {@name} -60 -55 0 0 0.2 0.2 {}
T {@symname} -60 45 0 0 0.2 0.2 {}
