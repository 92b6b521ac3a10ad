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
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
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
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
L 4 0 -120 0 -100 {}
T {VDD} -12 -96 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 4 0 100 0 120 {}
T {VSS} -12 84 0 0 0.2 0.2 {}
T {@name} 105 -120 0 0 0.2 0.2 {}
T {drucfoabiquad} -100 125 0 0 0.25 0.25 {}
