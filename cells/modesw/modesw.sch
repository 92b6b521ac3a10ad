v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 1 {name=p0 lab=AP}
C {iopin.sym} -600 -360 0 1 {name=p1 lab=IMODE}
C {iopin.sym} -600 -320 0 1 {name=p2 lab=OMODE}
C {iopin.sym} -600 -280 0 1 {name=p3 lab=IN}
C {iopin.sym} -600 -240 0 1 {name=p4 lab=INR}
C {iopin.sym} -600 -200 0 1 {name=p5 lab=IIN}
C {iopin.sym} -600 -160 0 1 {name=p6 lab=X1}
C {iopin.sym} -600 -120 0 1 {name=p7 lab=BRW}
C {iopin.sym} -600 -80 0 1 {name=p8 lab=BRF}
C {iopin.sym} -600 -40 0 1 {name=p9 lab=Z4}
C {iopin.sym} -600 0 0 1 {name=p10 lab=IOUT}
C {iopin.sym} -600 40 0 1 {name=p11 lab=YSN}
C {iopin.sym} -600 80 0 1 {name=p12 lab=T3}
C {iopin.sym} -600 120 0 1 {name=p13 lab=T2}
C {iopin.sym} -600 160 0 1 {name=p14 lab=Y4}
C {iopin.sym} -600 200 0 1 {name=p15 lab=VDD}
C {iopin.sym} -600 240 0 1 {name=p16 lab=VSS}

T {select inputs} -300 -560 0 0 0.3 0.3 {}
T {two inverters a pin, so each pin sees one small gate
and no path from VDD to VSS at either level} -300 -530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -360 0 0 {name=MPI1 model=sg13_hv_pmos spiceprefix=X w=8u l=0.5u ng=1 m=1}
C {lab_pin.sym} -180 -390 0 1 {name=l0 lab=VDD}
C {lab_pin.sym} -180 -360 0 1 {name=l1 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -240 0 0 {name=MNI1 model=sg13_hv_nmos spiceprefix=X w=4u l=0.6u ng=1 m=1}
C {lab_pin.sym} -180 -210 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -180 -240 0 1 {name=l3 lab=VSS}
N -220 -360 -240 -360 {lab=IMODE}
N -240 -360 -240 -300 {lab=IMODE}
N -240 -300 -240 -240 {lab=IMODE}
N -240 -240 -220 -240 {lab=IMODE}
N -280 -300 -240 -300 {lab=IMODE}
C {lab_pin.sym} -280 -300 0 0 {name=l4 lab=IMODE}
N -180 -330 -180 -300 {lab=imb}
N -180 -300 -180 -270 {lab=imb}
N -180 -300 -100 -300 {lab=imb}
C {lab_pin.sym} -100 -300 0 1 {name=l5 lab=imb}
T {L 0.5, VDD across gate and source,
above 3.3 V the kit's length. about
300 Ohm, holds the switch gates against
the signal on their channels} -150 -410 0 0 0.15 0.15 {}
T {half of mpi1, L 0.6 for the
same reason as mpi1} -150 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -360 0 0 {name=MPI2 model=sg13_hv_pmos spiceprefix=X w=8u l=0.5u ng=1 m=1}
C {lab_pin.sym} 220 -390 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -360 0 1 {name=l7 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -240 0 0 {name=MNI2 model=sg13_hv_nmos spiceprefix=X w=4u l=0.6u ng=1 m=1}
C {lab_pin.sym} 220 -210 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 220 -240 0 1 {name=l9 lab=VSS}
N 180 -360 160 -360 {lab=imb}
N 160 -360 160 -300 {lab=imb}
N 160 -300 160 -240 {lab=imb}
N 160 -240 180 -240 {lab=imb}
N 120 -300 160 -300 {lab=imb}
C {lab_pin.sym} 120 -300 0 0 {name=l10 lab=imb}
N 220 -330 220 -300 {lab=imd}
N 220 -300 220 -270 {lab=imd}
N 220 -300 300 -300 {lab=imd}
C {lab_pin.sym} 300 -300 0 1 {name=l11 lab=imd}
T {same as mpi1} 250 -410 0 0 0.15 0.15 {}
T {same as mni1} 250 -200 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -200 40 0 0 {name=MPO1 model=sg13_hv_pmos spiceprefix=X w=8u l=0.5u ng=1 m=1}
C {lab_pin.sym} -180 10 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} -180 40 0 1 {name=l13 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 160 0 0 {name=MNO1 model=sg13_hv_nmos spiceprefix=X w=4u l=0.6u ng=1 m=1}
C {lab_pin.sym} -180 190 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -180 160 0 1 {name=l15 lab=VSS}
N -220 40 -240 40 {lab=OMODE}
N -240 40 -240 100 {lab=OMODE}
N -240 100 -240 160 {lab=OMODE}
N -240 160 -220 160 {lab=OMODE}
N -280 100 -240 100 {lab=OMODE}
C {lab_pin.sym} -280 100 0 0 {name=l16 lab=OMODE}
N -180 70 -180 100 {lab=omb}
N -180 100 -180 130 {lab=omb}
N -180 100 -100 100 {lab=omb}
C {lab_pin.sym} -100 100 0 1 {name=l17 lab=omb}
T {same as mpi1} -150 -10 0 0 0.15 0.15 {}
T {same as mni1} -150 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 40 0 0 {name=MPO2 model=sg13_hv_pmos spiceprefix=X w=8u l=0.5u ng=1 m=1}
C {lab_pin.sym} 220 10 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 220 40 0 1 {name=l19 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 160 0 0 {name=MNO2 model=sg13_hv_nmos spiceprefix=X w=4u l=0.6u ng=1 m=1}
C {lab_pin.sym} 220 190 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 220 160 0 1 {name=l21 lab=VSS}
N 180 40 160 40 {lab=omb}
N 160 40 160 100 {lab=omb}
N 160 100 160 160 {lab=omb}
N 160 160 180 160 {lab=omb}
N 120 100 160 100 {lab=omb}
C {lab_pin.sym} 120 100 0 0 {name=l22 lab=omb}
N 220 70 220 100 {lab=omd}
N 220 100 220 130 {lab=omd}
N 220 100 300 100 {lab=omd}
C {lab_pin.sym} 300 100 0 1 {name=l23 lab=omd}
T {same as mpi1} 250 -10 0 0 0.15 0.15 {}
T {same as mni1} 250 200 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -200 440 0 0 {name=MPA1 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} -180 410 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} -180 440 0 1 {name=l25 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 560 0 0 {name=MNA1 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.6u ng=1 m=1}
C {lab_pin.sym} -180 590 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} -180 560 0 1 {name=l27 lab=VSS}
N -220 440 -240 440 {lab=AP}
N -240 440 -240 500 {lab=AP}
N -240 500 -240 560 {lab=AP}
N -240 560 -220 560 {lab=AP}
N -280 500 -240 500 {lab=AP}
C {lab_pin.sym} -280 500 0 0 {name=l28 lab=AP}
N -180 470 -180 500 {lab=apb}
N -180 500 -180 530 {lab=apb}
N -180 500 -100 500 {lab=apb}
C {lab_pin.sym} -100 500 0 1 {name=l29 lab=apb}
T {small, drives only the
Y4 selector and the decoding} -150 390 0 0 0.15 0.15 {}
T {half of mpa1, L as mni1} -150 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 440 0 0 {name=MPA2 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 220 410 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 220 440 0 1 {name=l31 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 560 0 0 {name=MNA2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.6u ng=1 m=1}
C {lab_pin.sym} 220 590 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 220 560 0 1 {name=l33 lab=VSS}
N 180 440 160 440 {lab=apb}
N 160 440 160 500 {lab=apb}
N 160 500 160 560 {lab=apb}
N 160 560 180 560 {lab=apb}
N 120 500 160 500 {lab=apb}
C {lab_pin.sym} 120 500 0 0 {name=l34 lab=apb}
N 220 470 220 500 {lab=apd}
N 220 500 220 530 {lab=apd}
N 220 500 300 500 {lab=apd}
C {lab_pin.sym} 300 500 0 1 {name=l35 lab=apd}
T {same as mpa1} 250 390 0 0 0.15 0.15 {}
T {same as mna1} 250 600 0 0 0.15 0.15 {}

T {Y4 tap decoding} -300 760 0 0 0.3 0.3 {}
T {tap3 with AP high and OMODE low, tap2 with both high} -300 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 900 0 0 {name=MP3A model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} -220 900 0 0 {name=l36 lab=apd}
C {lab_pin.sym} -180 870 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -180 900 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 900 0 0 {name=MP3B model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} -100 900 0 0 {name=l39 lab=omb}
C {lab_pin.sym} -60 870 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} -60 900 0 1 {name=l41 lab=VDD}
N -180 930 -180 960 {lab=tap3b}
N -60 930 -60 960 {lab=tap3b}
N -180 960 -60 960 {lab=tap3b}
N -60 960 0 960 {lab=tap3b}
C {lab_pin.sym} 0 960 0 1 {name=l42 lab=tap3b}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 1020 0 0 {name=MN3A model=sg13_hv_nmos spiceprefix=X w=1u l=0.6u ng=1 m=1}
C {lab_pin.sym} -220 1020 0 0 {name=l43 lab=apd}
C {lab_pin.sym} -180 1020 0 1 {name=l44 lab=VSS}
N -180 960 -180 990 {lab=tap3b}
N -180 1050 -180 1110 {lab=tap3s}
C {lab_wire.sym} -180 1080 0 1 {name=l45 lab=tap3s}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 1140 0 0 {name=MN3B model=sg13_hv_nmos spiceprefix=X w=1u l=0.6u ng=1 m=1}
C {lab_pin.sym} -220 1140 0 0 {name=l46 lab=omb}
C {lab_pin.sym} -180 1140 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} -180 1170 0 1 {name=l48 lab=VSS}
T {smallest logic devices, the load
is one selector pair and an inverter} -140 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 900 0 0 {name=MPT3 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 220 870 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 220 900 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1020 0 0 {name=MNT3 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.6u ng=1 m=1}
C {lab_pin.sym} 220 1050 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 220 1020 0 1 {name=l52 lab=VSS}
N 180 900 160 900 {lab=tap3b}
N 160 900 160 960 {lab=tap3b}
N 160 960 160 1020 {lab=tap3b}
N 160 1020 180 1020 {lab=tap3b}
N 120 960 160 960 {lab=tap3b}
C {lab_pin.sym} 120 960 0 0 {name=l53 lab=tap3b}
N 220 930 220 960 {lab=tap3}
N 220 960 220 990 {lab=tap3}
N 220 960 300 960 {lab=tap3}
C {lab_pin.sym} 300 960 0 1 {name=l54 lab=tap3}
T {same as mpa1} 250 850 0 0 0.15 0.15 {}
T {same as mna1} 250 1060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 1300 0 0 {name=MP2A model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} -220 1300 0 0 {name=l55 lab=apd}
C {lab_pin.sym} -180 1270 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} -180 1300 0 1 {name=l57 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 1300 0 0 {name=MP2B model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} -100 1300 0 0 {name=l58 lab=omd}
C {lab_pin.sym} -60 1270 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} -60 1300 0 1 {name=l60 lab=VDD}
N -180 1330 -180 1360 {lab=tap2b}
N -60 1330 -60 1360 {lab=tap2b}
N -180 1360 -60 1360 {lab=tap2b}
N -60 1360 0 1360 {lab=tap2b}
C {lab_pin.sym} 0 1360 0 1 {name=l61 lab=tap2b}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 1420 0 0 {name=MN2A model=sg13_hv_nmos spiceprefix=X w=1u l=0.6u ng=1 m=1}
C {lab_pin.sym} -220 1420 0 0 {name=l62 lab=apd}
C {lab_pin.sym} -180 1420 0 1 {name=l63 lab=VSS}
N -180 1360 -180 1390 {lab=tap2b}
N -180 1450 -180 1510 {lab=tap2s}
C {lab_wire.sym} -180 1480 0 1 {name=l64 lab=tap2s}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 1540 0 0 {name=MN2B model=sg13_hv_nmos spiceprefix=X w=1u l=0.6u ng=1 m=1}
C {lab_pin.sym} -220 1540 0 0 {name=l65 lab=omd}
C {lab_pin.sym} -180 1540 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} -180 1570 0 1 {name=l67 lab=VSS}
T {same as the tap3b gate} -140 1510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1300 0 0 {name=MPT2 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
C {lab_pin.sym} 220 1270 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 220 1300 0 1 {name=l69 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1420 0 0 {name=MNT2 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.6u ng=1 m=1}
C {lab_pin.sym} 220 1450 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 220 1420 0 1 {name=l71 lab=VSS}
N 180 1300 160 1300 {lab=tap2b}
N 160 1300 160 1360 {lab=tap2b}
N 160 1360 160 1420 {lab=tap2b}
N 160 1420 180 1420 {lab=tap2b}
N 120 1360 160 1360 {lab=tap2b}
C {lab_pin.sym} 120 1360 0 0 {name=l72 lab=tap2b}
N 220 1330 220 1360 {lab=tap2}
N 220 1360 220 1390 {lab=tap2}
N 220 1360 300 1360 {lab=tap2}
C {lab_pin.sym} 300 1360 0 1 {name=l73 lab=tap2}
T {same as mpa1} 250 1250 0 0 0.15 0.15 {}
T {same as mna1} 250 1460 0 0 0.15 0.15 {}

T {input gates} 700 -560 0 0 0.3 0.3 {}
T {IN to INR with IMODE low, IIN to X1 with IMODE high} 700 -530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -300 0 0 {name=MNIN model=sg13_hv_nmos spiceprefix=X w=160u l=0.6u ng=16 m=1}
C {lab_pin.sym} 880 -300 0 0 {name=l74 lab=imb}
C {lab_pin.sym} 920 -300 0 1 {name=l75 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -300 0 1 {name=MPIN model=sg13_hv_pmos spiceprefix=X w=600u l=0.5u ng=60 m=1}
C {lab_pin.sym} 1040 -300 0 1 {name=l76 lab=imd}
C {lab_pin.sym} 1000 -300 0 0 {name=l77 lab=VDD}
N 920 -330 920 -360 {lab=IN}
N 920 -360 1000 -360 {lab=IN}
N 1000 -360 1000 -330 {lab=IN}
N 960 -360 960 -400 {lab=IN}
C {lab_pin.sym} 960 -400 0 1 {name=l78 lab=IN}
N 920 -270 920 -240 {lab=INR}
N 920 -240 1000 -240 {lab=INR}
N 1000 -240 1000 -270 {lab=INR}
N 960 -240 960 -200 {lab=INR}
C {lab_pin.sym} 960 -200 0 1 {name=l79 lab=INR}
T {in series with the 4 kOhm summing resistor,
30 Ohm at ss, 3.0 V and -40 C, where both devices
are weakest at mid-rail. L 0.6, because IN may
rest on VSS in PD with the gate on} 840 -170 0 0 0.15 0.15 {}
T {about four times the nmos, which keeps the
resistance within 7 Ohm over VREF +-0.3 V.
L 0.5, because IN may rest on VDD} 840 -78 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -300 0 0 {name=MNIIN model=sg13_hv_nmos spiceprefix=X w=140u l=0.6u ng=14 m=1}
C {lab_pin.sym} 1480 -300 0 0 {name=l80 lab=imd}
C {lab_pin.sym} 1520 -300 0 1 {name=l81 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -300 0 1 {name=MPIIN model=sg13_hv_pmos spiceprefix=X w=520u l=0.5u ng=52 m=1}
C {lab_pin.sym} 1640 -300 0 1 {name=l82 lab=imb}
C {lab_pin.sym} 1600 -300 0 0 {name=l83 lab=VDD}
N 1520 -330 1520 -360 {lab=IIN}
N 1520 -360 1600 -360 {lab=IIN}
N 1600 -360 1600 -330 {lab=IIN}
N 1560 -360 1560 -400 {lab=IIN}
C {lab_pin.sym} 1560 -400 0 1 {name=l84 lab=IIN}
N 1520 -270 1520 -240 {lab=X1}
N 1520 -240 1600 -240 {lab=X1}
N 1600 -240 1600 -270 {lab=X1}
N 1560 -240 1560 -200 {lab=X1}
C {lab_pin.sym} 1560 -200 0 1 {name=l85 lab=X1}
T {34 Ohm at ss over VREF +-0.2 V, and about
0.2 pF on X1 when off. L 0.6, because
the unused pin may rest on a rail
against the off gate} 1440 -170 0 0 0.15 0.15 {}
T {same ratio as mpin, L 0.5 for the
same reason as mniin} 1440 -78 0 0 0.15 0.15 {}

T {output gates} 2100 -560 0 0 0.3 0.3 {}
T {BRW to BRF with OMODE low, Z4 to IOUT with OMODE high} 2100 -530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -300 0 0 {name=MNFB model=sg13_hv_nmos spiceprefix=X w=100u l=0.45u ng=10 m=1}
C {lab_pin.sym} 2280 -300 0 0 {name=l86 lab=omb}
C {lab_pin.sym} 2320 -300 0 1 {name=l87 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 -300 0 1 {name=MPFB model=sg13_hv_pmos spiceprefix=X w=400u l=0.4u ng=40 m=1}
C {lab_pin.sym} 2440 -300 0 1 {name=l88 lab=omd}
C {lab_pin.sym} 2400 -300 0 0 {name=l89 lab=VDD}
N 2320 -330 2320 -360 {lab=BRW}
N 2320 -360 2400 -360 {lab=BRW}
N 2400 -360 2400 -330 {lab=BRW}
N 2360 -360 2360 -400 {lab=BRW}
C {lab_pin.sym} 2360 -400 0 1 {name=l90 lab=BRW}
N 2320 -270 2320 -240 {lab=BRF}
N 2320 -240 2400 -240 {lab=BRF}
N 2400 -240 2400 -270 {lab=BRF}
N 2360 -240 2360 -200 {lab=BRF}
C {lab_pin.sym} 2360 -200 0 1 {name=l91 lab=BRF}
T {30 Ohm at ss. minimum L, both sides stay
near VREF, so no more than about 2.1 V
reaches the gate. no wider, because W4
drives its capacitance} 2240 -170 0 0 0.15 0.15 {}
T {about four times the nmos, as mpin} 2240 -78 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -300 0 0 {name=MNIO model=sg13_hv_nmos spiceprefix=X w=6u l=0.6u ng=1 m=1}
C {lab_pin.sym} 2880 -300 0 0 {name=l92 lab=omd}
C {lab_pin.sym} 2920 -300 0 1 {name=l93 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3020 -300 0 1 {name=MPIO model=sg13_hv_pmos spiceprefix=X w=20u l=0.5u ng=2 m=1}
C {lab_pin.sym} 3040 -300 0 1 {name=l94 lab=omb}
C {lab_pin.sym} 3000 -300 0 0 {name=l95 lab=VDD}
N 2920 -330 2920 -360 {lab=Z4}
N 2920 -360 3000 -360 {lab=Z4}
N 3000 -360 3000 -330 {lab=Z4}
N 2960 -360 2960 -400 {lab=Z4}
C {lab_pin.sym} 2960 -400 0 1 {name=l96 lab=Z4}
N 2920 -270 2920 -240 {lab=IOUT}
N 2920 -240 3000 -240 {lab=IOUT}
N 3000 -240 3000 -270 {lab=IOUT}
N 2960 -240 2960 -200 {lab=IOUT}
C {lab_pin.sym} 2960 -200 0 1 {name=l97 lab=IOUT}
T {820 Ohm at ss against 1 kOhm, no
wider, for Z4's capacitance and leakage.
L 0.6, because IOUT may rest on a rail} 2840 -170 0 0 0.15 0.15 {}
T {L 0.5 for the same reason} 2840 -96 0 0 0.15 0.15 {}

T {Y4 selector} 2100 300 0 0 0.3 0.3 {}
T {no current flows, so one small pair a tap} 2100 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 560 0 0 {name=MNYS model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2280 560 0 0 {name=l98 lab=apb}
C {lab_pin.sym} 2320 560 0 1 {name=l99 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 560 0 1 {name=MPYS model=sg13_hv_pmos spiceprefix=X w=3u l=0.4u ng=1 m=1}
C {lab_pin.sym} 2440 560 0 1 {name=l100 lab=apd}
C {lab_pin.sym} 2400 560 0 0 {name=l101 lab=VDD}
N 2320 530 2320 500 {lab=YSN}
N 2320 500 2400 500 {lab=YSN}
N 2400 500 2400 530 {lab=YSN}
N 2360 500 2360 460 {lab=YSN}
C {lab_pin.sym} 2360 460 0 1 {name=l102 lab=YSN}
N 2320 590 2320 620 {lab=Y4}
N 2320 620 2400 620 {lab=Y4}
N 2400 620 2400 590 {lab=Y4}
N 2360 620 2360 660 {lab=Y4}
C {lab_pin.sym} 2360 660 0 1 {name=l103 lab=Y4}
T {3.2 kOhm at ss against 5 kOhm,
a few fF on the 7 kOhm tap. minimum L,
every terminal stays near VREF} 2240 690 0 0 0.15 0.15 {}
T {three times the nmos, for a
flatter resistance} 2240 764 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 560 0 0 {name=MNY3 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 2680 560 0 0 {name=l104 lab=tap3}
C {lab_pin.sym} 2720 560 0 1 {name=l105 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 560 0 1 {name=MPY3 model=sg13_hv_pmos spiceprefix=X w=3u l=0.4u ng=1 m=1}
C {lab_pin.sym} 2840 560 0 1 {name=l106 lab=tap3b}
C {lab_pin.sym} 2800 560 0 0 {name=l107 lab=VDD}
N 2720 530 2720 500 {lab=T3}
N 2720 500 2800 500 {lab=T3}
N 2800 500 2800 530 {lab=T3}
N 2760 500 2760 460 {lab=T3}
C {lab_pin.sym} 2760 460 0 1 {name=l108 lab=T3}
N 2720 590 2720 620 {lab=Y4}
N 2720 620 2800 620 {lab=Y4}
N 2800 620 2800 590 {lab=Y4}
N 2760 620 2760 660 {lab=Y4}
C {lab_pin.sym} 2760 660 0 1 {name=l109 lab=Y4}
T {same as mnys} 2640 690 0 0 0.15 0.15 {}
T {same as mpys} 2640 728 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 560 0 0 {name=MNY2 model=sg13_hv_nmos spiceprefix=X w=1u l=0.45u ng=1 m=1}
C {lab_pin.sym} 3080 560 0 0 {name=l110 lab=tap2}
C {lab_pin.sym} 3120 560 0 1 {name=l111 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 560 0 1 {name=MPY2 model=sg13_hv_pmos spiceprefix=X w=3u l=0.4u ng=1 m=1}
C {lab_pin.sym} 3240 560 0 1 {name=l112 lab=tap2b}
C {lab_pin.sym} 3200 560 0 0 {name=l113 lab=VDD}
N 3120 530 3120 500 {lab=T2}
N 3120 500 3200 500 {lab=T2}
N 3200 500 3200 530 {lab=T2}
N 3160 500 3160 460 {lab=T2}
C {lab_pin.sym} 3160 460 0 1 {name=l114 lab=T2}
N 3120 590 3120 620 {lab=Y4}
N 3120 620 3200 620 {lab=Y4}
N 3200 620 3200 590 {lab=Y4}
N 3160 620 3160 660 {lab=Y4}
C {lab_pin.sym} 3160 660 0 1 {name=l115 lab=Y4}
T {same as mnys} 3040 690 0 0 0.15 0.15 {}
T {same as mpys} 3040 728 0 0 0.15 0.15 {}
