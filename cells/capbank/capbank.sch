v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 -320 0 1 {name=p0 lab=TOP}
C {iopin.sym} -160 0 0 1 {name=p1 lab=LEAD}
C {iopin.sym} -160 100 0 1 {name=p2 lab=T0}
C {iopin.sym} -160 130 0 1 {name=p3 lab=T1}
C {iopin.sym} -160 160 0 1 {name=p4 lab=T2}
C {iopin.sym} -160 190 0 1 {name=p5 lab=T3}
C {iopin.sym} -160 220 0 1 {name=p6 lab=T4}
C {iopin.sym} -160 250 0 1 {name=p7 lab=T5}
C {iopin.sym} -160 300 0 1 {name=p8 lab=VSS}

N -160 -320 1500 -320 {lab=TOP}
N -160 0 1500 0 {lab=LEAD}

T {fixed part} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 60 -240 0 0 {name=CFIX model=cap_cmim spiceprefix=X w=50.12u l=50.12u m=1}
T {3.78p, sets the bank at code 28 equal
to one 57.7u square at tt} 80 -200 0 0 0.15 0.15 {}
N 60 -320 60 -270 {lab=TOP}
N 60 -210 60 0 {lab=LEAD}

T {binary bank} 260 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 -240 0 0 {name=C0 model=cap_cmim spiceprefix=X w=5.25u l=5.25u m=1}
T {42 fF unit, one code is 0.84 % of C} 320 -290 0 0 0.15 0.15 {}
N 300 -320 300 -270 {lab=TOP}
N 300 -210 300 -130 {lab=b0}
C {lab_wire.sym} 300 -150 0 0 {name=l0 lab=b0}
N 300 -190 370 -190 {lab=b0}
C {capa.sym} 370 -160 0 0 {name=Ccw_b0 value=2f m=1}
C {lab_pin.sym} 370 -130 0 1 {name=l1 lab=VSS}
T {wire estimate} 385 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -100 0 0 {name=M0 model=sg13_hv_nmos spiceprefix=X w=2.1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 260 -100 0 0 {name=l2 lab=T0}
C {lab_pin.sym} 300 -100 0 1 {name=l3 lab=VSS}
T {2.1u finger, ron c 0.125 ns at ss 85 C.
minimum l, the gate never sees
more than about 2 V} 260 20 0 0 0.15 0.15 {}
N 300 -70 300 0 {lab=LEAD}

C {sg13g2_pr/cap_cmim.sym} 540 -240 0 0 {name=C1[1:0] model=cap_cmim spiceprefix=X w=5.25u l=5.25u m=1}
T {2 units} 560 -290 0 0 0.15 0.15 {}
N 540 -320 540 -270 {lab=TOP}
N 540 -210 540 -130 {lab=b1}
C {lab_wire.sym} 540 -150 0 0 {name=l4 lab=b1}
N 540 -190 610 -190 {lab=b1}
C {capa.sym} 610 -160 0 0 {name=Ccw_b1 value=2f m=1}
C {lab_pin.sym} 610 -130 0 1 {name=l5 lab=VSS}
T {wire estimate} 625 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -100 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=4.2u l=0.45u ng=2 m=1}
C {lab_pin.sym} 500 -100 0 0 {name=l6 lab=T1}
C {lab_pin.sym} 540 -100 0 1 {name=l7 lab=VSS}
T {2 fingers, same ron c as the lsb} 500 20 0 0 0.15 0.15 {}
N 540 -70 540 0 {lab=LEAD}

C {sg13g2_pr/cap_cmim.sym} 780 -240 0 0 {name=C2[3:0] model=cap_cmim spiceprefix=X w=5.25u l=5.25u m=1}
T {4 units} 800 -290 0 0 0.15 0.15 {}
N 780 -320 780 -270 {lab=TOP}
N 780 -210 780 -130 {lab=b2}
C {lab_wire.sym} 780 -150 0 0 {name=l8 lab=b2}
N 780 -190 850 -190 {lab=b2}
C {capa.sym} 850 -160 0 0 {name=Ccw_b2 value=3f m=1}
C {lab_pin.sym} 850 -130 0 1 {name=l9 lab=VSS}
T {wire estimate} 865 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -100 0 0 {name=M2 model=sg13_hv_nmos spiceprefix=X w=8.4u l=0.45u ng=4 m=1}
C {lab_pin.sym} 740 -100 0 0 {name=l10 lab=T2}
C {lab_pin.sym} 780 -100 0 1 {name=l11 lab=VSS}
T {4 fingers} 740 20 0 0 0.15 0.15 {}
N 780 -70 780 0 {lab=LEAD}

C {sg13g2_pr/cap_cmim.sym} 1020 -240 0 0 {name=C3[7:0] model=cap_cmim spiceprefix=X w=5.25u l=5.25u m=1}
T {8 units} 1040 -290 0 0 0.15 0.15 {}
N 1020 -320 1020 -270 {lab=TOP}
N 1020 -210 1020 -130 {lab=b3}
C {lab_wire.sym} 1020 -150 0 0 {name=l12 lab=b3}
N 1020 -190 1090 -190 {lab=b3}
C {capa.sym} 1090 -160 0 0 {name=Ccw_b3 value=4f m=1}
C {lab_pin.sym} 1090 -130 0 1 {name=l13 lab=VSS}
T {wire estimate} 1105 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=M3 model=sg13_hv_nmos spiceprefix=X w=16.8u l=0.45u ng=8 m=1}
C {lab_pin.sym} 980 -100 0 0 {name=l14 lab=T3}
C {lab_pin.sym} 1020 -100 0 1 {name=l15 lab=VSS}
T {8 fingers} 980 20 0 0 0.15 0.15 {}
N 1020 -70 1020 0 {lab=LEAD}

C {sg13g2_pr/cap_cmim.sym} 1260 -240 0 0 {name=C4[15:0] model=cap_cmim spiceprefix=X w=5.25u l=5.25u m=1}
T {16 units} 1280 -290 0 0 0.15 0.15 {}
N 1260 -320 1260 -270 {lab=TOP}
N 1260 -210 1260 -130 {lab=b4}
C {lab_wire.sym} 1260 -150 0 0 {name=l16 lab=b4}
N 1260 -190 1330 -190 {lab=b4}
C {capa.sym} 1330 -160 0 0 {name=Ccw_b4 value=6f m=1}
C {lab_pin.sym} 1330 -130 0 1 {name=l17 lab=VSS}
T {wire estimate} 1345 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -100 0 0 {name=M4 model=sg13_hv_nmos spiceprefix=X w=33.6u l=0.45u ng=16 m=1}
C {lab_pin.sym} 1220 -100 0 0 {name=l18 lab=T4}
C {lab_pin.sym} 1260 -100 0 1 {name=l19 lab=VSS}
T {16 fingers} 1220 20 0 0 0.15 0.15 {}
N 1260 -70 1260 0 {lab=LEAD}

C {sg13g2_pr/cap_cmim.sym} 1500 -240 0 0 {name=C5[31:0] model=cap_cmim spiceprefix=X w=5.25u l=5.25u m=1}
T {32 units, one instance each
for its own mismatch draw} 1520 -290 0 0 0.15 0.15 {}
N 1500 -320 1500 -270 {lab=TOP}
N 1500 -210 1500 -130 {lab=b5}
C {lab_wire.sym} 1500 -150 0 0 {name=l20 lab=b5}
N 1500 -190 1570 -190 {lab=b5}
C {capa.sym} 1570 -160 0 0 {name=Ccw_b5 value=10f m=1}
C {lab_pin.sym} 1570 -130 0 1 {name=l21 lab=VSS}
T {wire estimate} 1585 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -100 0 0 {name=M5 model=sg13_hv_nmos spiceprefix=X w=67.2u l=0.45u ng=32 m=1}
C {lab_pin.sym} 1460 -100 0 0 {name=l22 lab=T5}
C {lab_pin.sym} 1500 -100 0 1 {name=l23 lab=VSS}
T {32 fingers, 92 ohm at ss 85 C,
a fifth of the lead's r c} 1460 20 0 0 0.15 0.15 {}
N 1500 -70 1500 0 {lab=LEAD}
