v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 140 80 140 {}
L 4 -80 -120 -80 140 {}
L 4 80 -120 80 140 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=AP dir=inout}
L 4 -100 -100 -80 -100 {}
T {AP} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=IMODE dir=inout}
L 4 -100 -80 -80 -80 {}
T {IMODE} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=OMODE dir=inout}
L 4 -100 -60 -80 -60 {}
T {OMODE} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IN dir=inout}
L 4 -100 -20 -80 -20 {}
T {IN} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=INR dir=inout}
L 4 80 -80 100 -80 {}
T {INR} 75 -86 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IIN dir=inout}
L 4 -100 0 -80 0 {}
T {IIN} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=X1 dir=inout}
L 4 80 -40 100 -40 {}
T {X1} 75 -46 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=BRW dir=inout}
L 4 -100 20 -80 20 {}
T {BRW} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=BRF dir=inout}
L 4 80 0 100 0 {}
T {BRF} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=Z4 dir=inout}
L 4 -100 40 -80 40 {}
T {Z4} -75 34 0 0 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=IOUT dir=inout}
L 4 80 40 100 40 {}
T {IOUT} 75 34 0 1 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=YSN dir=inout}
L 4 -100 60 -80 60 {}
T {YSN} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=T3 dir=inout}
L 4 -100 80 -80 80 {}
T {T3} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=T2 dir=inout}
L 4 -100 100 -80 100 {}
T {T2} -75 94 0 0 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=Y4 dir=inout}
L 4 80 80 100 80 {}
T {Y4} 75 74 0 1 0.2 0.2 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
L 4 0 -140 0 -120 {}
T {VDD} 5 -116 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
L 4 0 140 0 160 {}
T {VSS} 5 124 0 0 0.2 0.2 {}
T {@name} -80 -135 0 0 0.2 0.2 {}
T {@symname} -80 145 0 0 0.2 0.2 {}
