v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 200 100 200 {}
L 4 -100 -100 -100 200 {}
L 4 100 -100 100 200 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=IN dir=in}
L 4 -120 -40 -100 -40 {}
T {IN} -95 -46 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=LP dir=out}
L 4 100 -60 120 -60 {}
T {LP} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=BP dir=out}
L 4 100 -20 120 -20 {}
T {BP} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=HP dir=out}
L 4 100 20 120 20 {}
T {HP} 95 14 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=BR dir=out}
L 4 100 60 120 60 {}
T {BR} 95 54 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VREF dir=in}
L 4 -120 0 -100 0 {}
T {VREF} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=PD dir=in}
L 4 -120 40 -100 40 {}
T {PD} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=FTRIM0 dir=in}
L 4 -120 80 -100 80 {}
T {FTRIM0} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=FTRIM1 dir=in}
L 4 -120 100 -100 100 {}
T {FTRIM1} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=FTRIM2 dir=in}
L 4 -120 120 -100 120 {}
T {FTRIM2} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=FTRIM3 dir=in}
L 4 -120 140 -100 140 {}
T {FTRIM3} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=FTRIM4 dir=in}
L 4 -120 160 -100 160 {}
T {FTRIM4} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=FTRIM5 dir=in}
L 4 -120 180 -100 180 {}
T {FTRIM5} -95 174 0 0 0.2 0.2 {}
B 5 37.5 -122.5 42.5 -117.5 {name=VDDD dir=inout}
L 4 40 -120 40 -100 {}
T {VDDD} 28 -96 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
L 4 0 -120 0 -100 {}
T {VDD} -12 -96 0 0 0.2 0.2 {}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
L 4 0 200 0 220 {}
T {VSS} -12 184 0 0 0.2 0.2 {}
T {@name} 105 -120 0 0 0.2 0.2 {}
T {drucfoabiquad} -100 225 0 0 0.25 0.25 {}
