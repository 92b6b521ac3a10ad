v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=TOP dir=inout}
L 4 -80 -80 -60 -80 {}
T {TOP} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=LEAD dir=inout}
L 4 -80 -60 -60 -60 {}
T {LEAD} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=T0 dir=inout}
L 4 -80 -20 -60 -20 {}
T {T0} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=T1 dir=inout}
L 4 -80 0 -60 0 {}
T {T1} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=T2 dir=inout}
L 4 -80 20 -60 20 {}
T {T2} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=T3 dir=inout}
L 4 -80 40 -60 40 {}
T {T3} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=T4 dir=inout}
L 4 -80 60 -60 60 {}
T {T4} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=T5 dir=inout}
L 4 -80 80 -60 80 {}
T {T5} -55 74 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 4 0 100 0 120 {}
T {VSS} 5 86 0 0 0.2 0.2 {}
T {@name} -60 -115 0 0 0.2 0.2 {}
T {@symname} -60 105 0 0 0.2 0.2 {}
