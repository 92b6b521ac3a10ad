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

N -160 -320 1700 -320 {lab=TOP}
N -160 0 1700 0 {lab=LEAD}

T {fixed part} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 60 -240 0 0 {name=CFIX model=cap_cmim spiceprefix=X w=49.85u l=49.85u m=1}
T {3.73p, sets the bank at code 29
equal to one 57.7u square at tt} 80 -200 0 0 0.15 0.15 {}
N 60 -320 60 -270 {lab=TOP}
N 60 -210 60 0 {lab=LEAD}

T {binary bank} 260 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 -240 0 0 {name=C0 model=cap_cmim spiceprefix=X w=5.25u l=5.25u m=1}
T {42 fF unit, one code
is 0.84 % of C} 320 -290 0 0 0.15 0.15 {}
N 300 -320 300 -270 {lab=TOP}
N 300 -210 300 -130 {lab=b0}
C {lab_wire.sym} 300 -150 0 0 {name=l0 lab=b0}
N 300 -190 370 -190 {lab=b0}
C {capa.sym} 370 -160 0 0 {name=Ccw_b0 value=0.25f m=1}
C {lab_pin.sym} 370 -130 0 1 {name=l1 lab=VSS}
T {wire estimate, 0.25 fF a unit;
in step with the bit so every off bit
keeps the same share and carries match} 385 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -100 0 0 {name=M0 model=sg13_hv_nmos spiceprefix=X w=2.1u l=0.45u ng=2 m=1}
C {lab_pin.sym} 260 -100 0 0 {name=l2 lab=T0}
C {lab_pin.sym} 300 -100 0 1 {name=l3 lab=VSS}
T {2.1u as two fingers, so its drain
junction per um, and with it the off bit's
left-over share, matches the others. ron c
0.125 ns at ss 85 C.
minimum l, the oxide
sees about vdd/2} 260 20 0 0 0.15 0.15 {}
N 300 -70 300 0 {lab=LEAD}

C {sg13g2_pr/cap_cmim.sym} 580 -240 0 0 {name=C1[1:0] model=cap_cmim spiceprefix=X w=5.25u l=5.25u m=1}
T {2 units} 600 -290 0 0 0.15 0.15 {}
N 580 -320 580 -270 {lab=TOP}
N 580 -210 580 -130 {lab=b1}
C {lab_wire.sym} 580 -150 0 0 {name=l4 lab=b1}
N 580 -190 650 -190 {lab=b1}
C {capa.sym} 650 -160 0 0 {name=Ccw_b1 value=0.5f m=1}
C {lab_pin.sym} 650 -130 0 1 {name=l5 lab=VSS}
T {wire estimate} 665 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -100 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X w=4.2u l=0.45u ng=2 m=1}
C {lab_pin.sym} 540 -100 0 0 {name=l6 lab=T1}
C {lab_pin.sym} 580 -100 0 1 {name=l7 lab=VSS}
T {2 fingers, same
ron c as the lsb} 540 20 0 0 0.15 0.15 {}
N 580 -70 580 0 {lab=LEAD}

C {sg13g2_pr/cap_cmim.sym} 860 -240 0 0 {name=C2[3:0] model=cap_cmim spiceprefix=X w=5.25u l=5.25u m=1}
T {4 units} 880 -290 0 0 0.15 0.15 {}
N 860 -320 860 -270 {lab=TOP}
N 860 -210 860 -130 {lab=b2}
C {lab_wire.sym} 860 -150 0 0 {name=l8 lab=b2}
N 860 -190 930 -190 {lab=b2}
C {capa.sym} 930 -160 0 0 {name=Ccw_b2 value=1f m=1}
C {lab_pin.sym} 930 -130 0 1 {name=l9 lab=VSS}
T {wire estimate} 945 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -100 0 0 {name=M2 model=sg13_hv_nmos spiceprefix=X w=8.4u l=0.45u ng=4 m=1}
C {lab_pin.sym} 820 -100 0 0 {name=l10 lab=T2}
C {lab_pin.sym} 860 -100 0 1 {name=l11 lab=VSS}
T {4 fingers} 820 20 0 0 0.15 0.15 {}
N 860 -70 860 0 {lab=LEAD}

C {sg13g2_pr/cap_cmim.sym} 1140 -240 0 0 {name=C3[7:0] model=cap_cmim spiceprefix=X w=5.25u l=5.25u m=1}
T {8 units} 1160 -290 0 0 0.15 0.15 {}
N 1140 -320 1140 -270 {lab=TOP}
N 1140 -210 1140 -130 {lab=b3}
C {lab_wire.sym} 1140 -150 0 0 {name=l12 lab=b3}
N 1140 -190 1210 -190 {lab=b3}
C {capa.sym} 1210 -160 0 0 {name=Ccw_b3 value=2f m=1}
C {lab_pin.sym} 1210 -130 0 1 {name=l13 lab=VSS}
T {wire estimate} 1225 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -100 0 0 {name=M3 model=sg13_hv_nmos spiceprefix=X w=16.8u l=0.45u ng=8 m=1}
C {lab_pin.sym} 1100 -100 0 0 {name=l14 lab=T3}
C {lab_pin.sym} 1140 -100 0 1 {name=l15 lab=VSS}
T {8 fingers} 1100 20 0 0 0.15 0.15 {}
N 1140 -70 1140 0 {lab=LEAD}

C {sg13g2_pr/cap_cmim.sym} 1420 -240 0 0 {name=C4[15:0] model=cap_cmim spiceprefix=X w=5.25u l=5.25u m=1}
T {16 units} 1440 -290 0 0 0.15 0.15 {}
N 1420 -320 1420 -270 {lab=TOP}
N 1420 -210 1420 -130 {lab=b4}
C {lab_wire.sym} 1420 -150 0 0 {name=l16 lab=b4}
N 1420 -190 1490 -190 {lab=b4}
C {capa.sym} 1490 -160 0 0 {name=Ccw_b4 value=4f m=1}
C {lab_pin.sym} 1490 -130 0 1 {name=l17 lab=VSS}
T {wire estimate} 1505 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -100 0 0 {name=M4 model=sg13_hv_nmos spiceprefix=X w=33.6u l=0.45u ng=16 m=1}
C {lab_pin.sym} 1380 -100 0 0 {name=l18 lab=T4}
C {lab_pin.sym} 1420 -100 0 1 {name=l19 lab=VSS}
T {16 fingers} 1380 20 0 0 0.15 0.15 {}
N 1420 -70 1420 0 {lab=LEAD}

C {sg13g2_pr/cap_cmim.sym} 1700 -240 0 0 {name=C5[31:0] model=cap_cmim spiceprefix=X w=5.25u l=5.25u m=1}
T {32 units, each its
own mismatch draw} 1720 -290 0 0 0.15 0.15 {}
N 1700 -320 1700 -270 {lab=TOP}
N 1700 -210 1700 -130 {lab=b5}
C {lab_wire.sym} 1700 -150 0 0 {name=l20 lab=b5}
N 1700 -190 1770 -190 {lab=b5}
C {capa.sym} 1770 -160 0 0 {name=Ccw_b5 value=8f m=1}
C {lab_pin.sym} 1770 -130 0 1 {name=l21 lab=VSS}
T {wire estimate} 1785 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -100 0 0 {name=M5 model=sg13_hv_nmos spiceprefix=X w=67.2u l=0.45u ng=32 m=1}
C {lab_pin.sym} 1660 -100 0 0 {name=l22 lab=T5}
C {lab_pin.sym} 1700 -100 0 1 {name=l23 lab=VSS}
T {32 fingers, 92 ohm at
ss 85 C, a fifth of
the lead's r c} 1660 20 0 0 0.15 0.15 {}
N 1700 -70 1700 0 {lab=LEAD}
