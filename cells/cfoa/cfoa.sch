v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias inputs and cascode bias} -300 -650 0 0 0.3 0.3 {}
T {y to x diamond} 860 -650 0 0 0.3 0.3 {}
T {x to z mirrors} 2160 -650 0 0 0.3 0.3 {}
T {z node and compensation} 2700 -650 0 0 0.3 0.3 {}
T {z to w diamond} 3160 -650 0 0 0.3 0.3 {}
T {power down} -300 600 0 0 0.3 0.3 {}
C {iopin.sym} 860 0 0 1 {name=p0 lab=Y}
C {iopin.sym} 1900 -60 3 0 {name=p1 lab=X}
C {iopin.sym} 2900 -60 3 0 {name=p2 lab=Z}
C {iopin.sym} 4200 -60 3 0 {name=p3 lab=W}
C {iopin.sym} 3020 830 0 0 {name=p4 lab=REF}
C {iopin.sym} -380 770 0 1 {name=p5 lab=PD}
C {iopin.sym} -340 -400 0 1 {name=p6 lab=IBP}
C {iopin.sym} 180 400 0 1 {name=p7 lab=IBN}
C {iopin.sym} 1740 300 0 0 {name=p8 lab=B}
C {iopin.sym} 4040 300 0 0 {name=p9 lab=BW}
C {iopin.sym} -300 -560 0 1 {name=p10 lab=VDD}
C {iopin.sym} -300 560 0 1 {name=p11 lab=VSS}
N -300 -560 4120 -560 {lab=VDD}
N -300 560 4120 560 {lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} -200 -480 0 1 {name=MP0 model=sg13_hv_pmos spiceprefix=X w=12u l=1u ng=2 m=1}
T {gives 20u to the bias cell} -310 -488 0 1 0.2 0.2 {}
N -220 -510 -220 -560 {lab=VDD}
N -220 -480 -230 -480 {lab=VDD}
N -230 -480 -230 -510 {lab=VDD}
N -230 -510 -220 -510 {lab=VDD}
N -220 -450 -220 -400 {lab=IBP}
N -340 -400 -220 -400 {lab=IBP}
N -220 -400 -140 -400 {lab=IBP}
N -140 -400 -140 -480 {lab=IBP}
N -180 -480 -20 -480 {lab=IBP}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 0 0 {name=MPC1 model=sg13_hv_pmos spiceprefix=X w=12u l=1u ng=2 m=1}
T {20u into the cascode diode} 110 -488 0 0 0.2 0.2 {}
N 20 -510 20 -560 {lab=VDD}
N 20 -480 30 -480 {lab=VDD}
N 30 -480 30 -510 {lab=VDD}
N 30 -510 20 -510 {lab=VDD}
N 20 -450 20 450 {lab=vcn}
C {lab_wire.sym} 20 0 0 0 {name=l1 lab=vcn}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MNC1 model=sg13_hv_nmos spiceprefix=X w=1u l=2u ng=1 m=1}
T {weak diode keeps the nmos
mirror out of triode} -60 470 0 1 0.2 0.2 {}
N -20 480 -40 480 {lab=vcn}
N -40 480 -40 400 {lab=vcn}
N -40 400 20 400 {lab=vcn}
N 20 510 20 560 {lab=VSS}
N 20 480 30 480 {lab=VSS}
N 30 480 30 510 {lab=VSS}
N 30 510 20 510 {lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 280 480 0 1 {name=MN0 model=sg13_hv_nmos spiceprefix=X w=4u l=1u ng=1 m=1}
T {takes 20u from
the bias cell} 310 490 0 0 0.2 0.2 {}
N 260 510 260 560 {lab=VSS}
N 260 480 250 480 {lab=VSS}
N 250 480 250 510 {lab=VSS}
N 250 510 260 510 {lab=VSS}
N 260 450 260 400 {lab=IBN}
N 180 400 260 400 {lab=IBN}
N 260 400 340 400 {lab=IBN}
N 340 400 340 480 {lab=IBN}
N 300 480 460 480 {lab=IBN}

C {sg13g2_pr/sg13_hv_nmos.sym} 480 480 0 0 {name=MNC2 model=sg13_hv_nmos spiceprefix=X w=4u l=1u ng=1 m=1}
T {20u out of the
cascode diode} 590 470 0 0 0.2 0.2 {}
N 500 510 500 560 {lab=VSS}
N 500 480 510 480 {lab=VSS}
N 510 480 510 510 {lab=VSS}
N 510 510 500 510 {lab=VSS}
N 500 -450 500 450 {lab=vcp}
C {lab_wire.sym} 500 0 0 0 {name=l2 lab=vcp}

C {sg13g2_pr/sg13_hv_pmos.sym} 480 -480 0 0 {name=MPC2 model=sg13_hv_pmos spiceprefix=X w=1.5u l=1u ng=1 m=1}
T {small diode keeps the pmos
mirror out of triode} 590 -490 0 0 0.2 0.2 {}
N 500 -510 500 -560 {lab=VDD}
N 500 -480 510 -480 {lab=VDD}
N 510 -480 510 -510 {lab=VDD}
N 510 -510 500 -510 {lab=VDD}
N 460 -480 440 -480 {lab=vcp}
N 440 -480 440 -400 {lab=vcp}
N 440 -400 500 -400 {lab=vcp}

N 860 0 940 0 {lab=Y}
N 940 -300 940 300 {lab=Y}
N 940 -300 980 -300 {lab=Y}
N 940 300 980 300 {lab=Y}

C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -480 0 0 {name=MPS1 model=sg13_hv_pmos spiceprefix=X w=24u l=1u ng=4 m=1}
T {40u y shifter source} 915 -488 0 1 0.2 0.2 {}
C {lab_pin.sym} 980 -480 0 0 {name=l3 lab=IBP}
N 1020 -510 1020 -560 {lab=VDD}
N 1020 -480 1030 -480 {lab=VDD}
N 1030 -480 1030 -510 {lab=VDD}
N 1030 -510 1020 -510 {lab=VDD}
N 1020 -450 1020 -330 {lab=a}
N 1020 -400 1500 -400 {lab=a}
C {lab_wire.sym} 1200 -400 0 0 {name=l4 lab=a}
N 1500 -400 1500 730 {lab=a}
N 1500 -150 1780 -150 {lab=a}

C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=M1 model=sg13_hv_pmos spiceprefix=X w=24u l=0.4u ng=4 m=1}
T {y shifter on its own well} 930 -318 0 1 0.2 0.2 {}
N 1020 -300 1030 -300 {lab=a}
N 1030 -300 1030 -330 {lab=a}
N 1030 -330 1020 -330 {lab=a}
N 1020 -270 1020 -240 {lab=m1d}
N 1020 -240 1320 -240 {lab=m1d}
C {lab_wire.sym} 1200 -240 0 0 {name=l5 lab=m1d}
N 1320 -240 1320 730 {lab=m1d}

C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=M3 model=sg13_hv_nmos spiceprefix=X w=6u l=0.45u ng=2 m=1}
T {y shifter in an isolated well} 930 310 0 1 0.2 0.2 {}
N 1020 300 1030 300 {lab=B}
N 1030 300 1030 330 {lab=B}
N 1030 330 1020 330 {lab=B}
N 1020 270 1020 240 {lab=m3d}
N 1020 240 1140 240 {lab=m3d}
C {lab_wire.sym} 1100 240 0 0 {name=l6 lab=m3d}
N 1140 240 1140 730 {lab=m3d}

C {sg13g2_pr/sg13_hv_nmos.sym} 1000 480 0 0 {name=MNS1 model=sg13_hv_nmos spiceprefix=X w=8u l=1u ng=2 m=1}
T {40u y shifter sink} 915 488 0 1 0.2 0.2 {}
C {lab_pin.sym} 980 480 0 0 {name=l7 lab=IBN}
N 1020 510 1020 560 {lab=VSS}
N 1020 480 1030 480 {lab=VSS}
N 1030 480 1030 510 {lab=VSS}
N 1030 510 1020 510 {lab=VSS}
N 1020 330 1020 450 {lab=B}
N 1020 400 1680 400 {lab=B}
N 1680 150 1680 730 {lab=B}
N 1680 150 1780 150 {lab=B}
N 1680 300 1740 300 {lab=B}

C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -150 0 0 {name=M2 model=sg13_hv_nmos spiceprefix=X w=24u l=0.45u ng=8 m=1}
T {4x xm3 for an x branch near 130u at tt} 1755 -180 0 1 0.2 0.2 {}
N 1820 -150 1830 -150 {lab=X}
N 1830 -150 1830 -120 {lab=X}
N 1830 -120 1820 -120 {lab=X}
N 1820 -180 1820 -260 {lab=d2}

C {sg13g2_pr/sg13_hv_pmos.sym} 1800 150 0 0 {name=M4 model=sg13_hv_pmos spiceprefix=X w=96u l=0.4u ng=16 m=1}
T {4x xm1} 1770 162 0 1 0.2 0.2 {}
N 1820 150 1830 150 {lab=X}
N 1830 150 1830 120 {lab=X}
N 1830 120 1820 120 {lab=X}
N 1820 180 1820 260 {lab=d4}

N 1820 -120 1820 120 {lab=X}
N 1820 0 1900 0 {lab=X}
N 1900 0 1900 -60 {lab=X}
N 1900 0 1900 830 {lab=X}

N 1820 -260 2380 -260 {lab=d2}
C {lab_wire.sym} 2120 -260 0 0 {name=l8 lab=d2}
N 2000 -260 2000 730 {lab=d2}
N 2380 -260 2380 -310 {lab=d2}
N 2380 -260 2500 -260 {lab=d2}
N 2500 -260 2500 -480 {lab=d2}
N 2420 -480 2580 -480 {lab=d2}

C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -480 0 1 {name=MPA model=sg13_hv_pmos spiceprefix=X w=40u l=0.5u ng=8 m=1}
T {wide so d2 leaves xm2
room at 3.0 V} 2290 -488 0 1 0.2 0.2 {}
N 2380 -510 2380 -560 {lab=VDD}
N 2380 -480 2370 -480 {lab=VDD}
N 2370 -480 2370 -510 {lab=VDD}
N 2370 -510 2380 -510 {lab=VDD}
N 2380 -450 2380 -370 {lab=pa1}
C {lab_wire.sym} 2380 -410 0 0 {name=l9 lab=pa1}

C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -340 0 1 {name=MPB model=sg13_hv_pmos spiceprefix=X w=40u l=0.5u ng=8 m=1}
T {low-voltage cascode} 2290 -348 0 1 0.2 0.2 {}
C {lab_pin.sym} 2420 -340 0 1 {name=l10 lab=vcp}
N 2380 -340 2370 -340 {lab=VDD}
N 2370 -340 2370 -480 {lab=VDD}

C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -480 0 0 {name=MPC model=sg13_hv_pmos spiceprefix=X w=40u l=0.5u ng=8 m=1}
T {1:1 copy to z} 2705 -488 0 0 0.2 0.2 {}
N 2620 -510 2620 -560 {lab=VDD}
N 2620 -480 2630 -480 {lab=VDD}
N 2630 -480 2630 -510 {lab=VDD}
N 2630 -510 2620 -510 {lab=VDD}
N 2620 -450 2620 -370 {lab=pa2}
C {lab_wire.sym} 2620 -410 0 0 {name=l11 lab=pa2}

C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -340 0 0 {name=MPD model=sg13_hv_pmos spiceprefix=X w=40u l=0.5u ng=8 m=1}
T {output cascode} 2705 -348 0 0 0.2 0.2 {}
C {lab_pin.sym} 2580 -340 0 0 {name=l12 lab=vcp}
N 2620 -340 2630 -340 {lab=VDD}
N 2630 -340 2630 -480 {lab=VDD}

N 1820 260 2380 260 {lab=d4}
C {lab_wire.sym} 2120 260 0 0 {name=l13 lab=d4}
N 2200 260 2200 730 {lab=d4}
N 2380 260 2380 310 {lab=d4}
N 2380 260 2500 260 {lab=d4}
N 2500 260 2500 480 {lab=d4}
N 2420 480 2580 480 {lab=d4}

C {sg13g2_pr/sg13_hv_nmos.sym} 2400 480 0 1 {name=MNA model=sg13_hv_nmos spiceprefix=X w=16u l=0.5u ng=4 m=1}
T {wide so d4 leaves
xm4 room} 2290 470 0 1 0.2 0.2 {}
N 2380 510 2380 560 {lab=VSS}
N 2380 480 2370 480 {lab=VSS}
N 2370 480 2370 510 {lab=VSS}
N 2370 510 2380 510 {lab=VSS}
N 2380 370 2380 450 {lab=na1}
C {lab_wire.sym} 2380 420 0 0 {name=l14 lab=na1}

C {sg13g2_pr/sg13_hv_nmos.sym} 2400 340 0 1 {name=MNB model=sg13_hv_nmos spiceprefix=X w=16u l=0.5u ng=4 m=1}
T {low-voltage cascode} 2290 330 0 1 0.2 0.2 {}
C {lab_pin.sym} 2420 340 0 1 {name=l15 lab=vcn}
N 2380 340 2370 340 {lab=VSS}
N 2370 340 2370 480 {lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 2600 480 0 0 {name=MNC model=sg13_hv_nmos spiceprefix=X w=16u l=0.5u ng=4 m=1}
T {1:1 copy to z} 2705 472 0 0 0.2 0.2 {}
N 2620 510 2620 560 {lab=VSS}
N 2620 480 2630 480 {lab=VSS}
N 2630 480 2630 510 {lab=VSS}
N 2630 510 2620 510 {lab=VSS}
N 2620 370 2620 450 {lab=na2}
C {lab_wire.sym} 2620 420 0 0 {name=l16 lab=na2}

C {sg13g2_pr/sg13_hv_nmos.sym} 2600 340 0 0 {name=MND model=sg13_hv_nmos spiceprefix=X w=16u l=0.5u ng=4 m=1}
T {output cascode} 2705 332 0 0 0.2 0.2 {}
C {lab_pin.sym} 2580 340 0 0 {name=l17 lab=vcn}
N 2620 340 2630 340 {lab=VSS}
N 2630 340 2630 480 {lab=VSS}

N 2620 -310 2620 310 {lab=Z}
N 2620 0 2820 0 {lab=Z}
N 2820 0 2900 0 {lab=Z}
N 2900 0 2900 -60 {lab=Z}
N 2900 0 2960 0 {lab=Z}
N 2960 0 3240 0 {lab=Z}
N 2960 0 2960 60 {lab=Z}
N 2820 0 2820 730 {lab=Z}

C {sg13g2_pr/cap_cmim.sym} 2960 90 0 0 {name=CC model=cap_cmim spiceprefix=X w=13u l=13u m=1}
T {0.25p sets a gain-2 bandwidth
near 170 MHz at tt with no peaking} 2975 130 0 0 0.2 0.2 {}
N 2960 120 2960 830 {lab=REF}

N 3240 -300 3240 300 {lab=Z}
N 3240 -300 3280 -300 {lab=Z}
N 3240 300 3280 300 {lab=Z}

C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -480 0 0 {name=MPS2 model=sg13_hv_pmos spiceprefix=X w=24u l=1u ng=4 m=1}
T {40u w shifter source} 3215 -488 0 1 0.2 0.2 {}
C {lab_pin.sym} 3280 -480 0 0 {name=l18 lab=IBP}
N 3320 -510 3320 -560 {lab=VDD}
N 3320 -480 3330 -480 {lab=VDD}
N 3330 -480 3330 -510 {lab=VDD}
N 3330 -510 3320 -510 {lab=VDD}
N 3320 -450 3320 -330 {lab=aw}
N 3320 -400 3800 -400 {lab=aw}
C {lab_wire.sym} 3500 -400 0 0 {name=l19 lab=aw}
N 3800 -400 3800 730 {lab=aw}
N 3800 -150 4080 -150 {lab=aw}

C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -300 0 0 {name=M1W model=sg13_hv_pmos spiceprefix=X w=24u l=0.4u ng=4 m=1}
T {w shifter on its own well} 3230 -318 0 1 0.2 0.2 {}
N 3320 -300 3330 -300 {lab=aw}
N 3330 -300 3330 -330 {lab=aw}
N 3330 -330 3320 -330 {lab=aw}
N 3320 -270 3320 -240 {lab=m1wd}
N 3320 -240 3620 -240 {lab=m1wd}
C {lab_wire.sym} 3500 -240 0 0 {name=l20 lab=m1wd}
N 3620 -240 3620 730 {lab=m1wd}

C {sg13g2_pr/sg13_hv_nmos.sym} 3300 300 0 0 {name=M3W model=sg13_hv_nmos spiceprefix=X w=6u l=0.45u ng=2 m=1}
T {w shifter in an isolated well} 3230 310 0 1 0.2 0.2 {}
N 3320 300 3330 300 {lab=BW}
N 3330 300 3330 330 {lab=BW}
N 3330 330 3320 330 {lab=BW}
N 3320 270 3320 240 {lab=m3wd}
N 3320 240 3440 240 {lab=m3wd}
C {lab_wire.sym} 3410 240 0 0 {name=l21 lab=m3wd}
N 3440 240 3440 730 {lab=m3wd}

C {sg13g2_pr/sg13_hv_nmos.sym} 3300 480 0 0 {name=MNS2 model=sg13_hv_nmos spiceprefix=X w=8u l=1u ng=2 m=1}
T {40u w shifter sink} 3215 488 0 1 0.2 0.2 {}
C {lab_pin.sym} 3280 480 0 0 {name=l22 lab=IBN}
N 3320 510 3320 560 {lab=VSS}
N 3320 480 3330 480 {lab=VSS}
N 3330 480 3330 510 {lab=VSS}
N 3330 510 3320 510 {lab=VSS}
N 3320 330 3320 450 {lab=BW}
N 3320 400 3980 400 {lab=BW}
N 3980 150 3980 730 {lab=BW}
N 3980 150 4080 150 {lab=BW}
N 3980 300 4040 300 {lab=BW}

C {sg13g2_pr/sg13_hv_nmos.sym} 4100 -150 0 0 {name=M2W model=sg13_hv_nmos spiceprefix=X w=24u l=0.45u ng=8 m=1}
T {w output near 140u at tt
with rw near 300 ohm} 4055 -200 0 1 0.2 0.2 {}
N 4120 -150 4130 -150 {lab=W}
N 4130 -150 4130 -120 {lab=W}
N 4130 -120 4120 -120 {lab=W}
N 4120 -180 4120 -560 {lab=VDD}

C {sg13g2_pr/sg13_hv_pmos.sym} 4100 150 0 0 {name=M4W model=sg13_hv_pmos spiceprefix=X w=96u l=0.4u ng=16 m=1}
T {4x xm1w} 4070 162 0 1 0.2 0.2 {}
N 4120 150 4130 150 {lab=W}
N 4130 150 4130 120 {lab=W}
N 4130 120 4120 120 {lab=W}
N 4120 180 4120 560 {lab=VSS}

N 4120 -120 4120 120 {lab=W}
N 4120 0 4200 0 {lab=W}
N 4200 0 4200 -60 {lab=W}
N 4200 0 4200 830 {lab=W}

C {sg13g2_pr/sg13_hv_pmos.sym} -260 710 0 0 {name=MIP model=sg13_hv_pmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
T {pd inverter, gate sees
the full supply} -310 690 0 1 0.2 0.2 {}
C {lab_pin.sym} -240 650 0 1 {name=l23 lab=VDD}
N -240 680 -240 650 {lab=VDD}
N -240 710 -230 710 {lab=VDD}
N -230 710 -230 680 {lab=VDD}
N -230 680 -240 680 {lab=VDD}
N -240 740 -240 800 {lab=pdb}
N -240 770 -160 770 {lab=pdb}
C {lab_pin.sym} -160 770 0 1 {name=l24 lab=pdb}

C {sg13g2_pr/sg13_hv_nmos.sym} -260 830 0 0 {name=MIN model=sg13_hv_nmos spiceprefix=X w=1u l=0.6u ng=1 m=1}
T {pd inverter} -310 840 0 1 0.2 0.2 {}
C {lab_pin.sym} -240 890 0 1 {name=l25 lab=VSS}
N -240 860 -240 890 {lab=VSS}
N -240 830 -230 830 {lab=VSS}
N -230 830 -230 860 {lab=VSS}
N -230 860 -240 860 {lab=VSS}
N -280 710 -300 710 {lab=PD}
N -300 710 -300 830 {lab=PD}
N -300 830 -280 830 {lab=PD}
N -380 770 -300 770 {lab=PD}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 760 0 0 {name=MPDN model=sg13_hv_nmos spiceprefix=X w=1u l=0.6u ng=1 m=1}
T {nmos mirror
gates to vss} -40 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 700 0 1 {name=l26 lab=IBN}
C {lab_pin.sym} -20 760 0 0 {name=l27 lab=PD}
C {lab_pin.sym} 20 820 0 1 {name=l28 lab=VSS}
N 20 730 20 700 {lab=IBN}
N 20 790 20 820 {lab=VSS}
N 20 760 30 760 {lab=VSS}
N 30 760 30 790 {lab=VSS}
N 30 790 20 790 {lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 180 760 2 1 {name=MPDP model=sg13_hv_pmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
T {pmos mirror
gates to vdd} 140 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 700 0 1 {name=l29 lab=IBP}
C {lab_pin.sym} 160 760 0 0 {name=l30 lab=pdb}
C {lab_pin.sym} 200 820 0 1 {name=l31 lab=VDD}
N 200 730 200 700 {lab=IBP}
N 200 790 200 820 {lab=VDD}
N 200 760 210 760 {lab=VDD}
N 210 760 210 790 {lab=VDD}
N 210 790 200 790 {lab=VDD}

C {sg13g2_pr/sg13_hv_nmos.sym} 360 760 0 0 {name=MPDCN model=sg13_hv_nmos spiceprefix=X w=1u l=0.6u ng=1 m=1}
T {cascode gate
to vss} 320 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 700 0 1 {name=l32 lab=vcn}
C {lab_pin.sym} 340 760 0 0 {name=l33 lab=PD}
C {lab_pin.sym} 380 820 0 1 {name=l34 lab=VSS}
N 380 730 380 700 {lab=vcn}
N 380 790 380 820 {lab=VSS}
N 380 760 390 760 {lab=VSS}
N 390 760 390 790 {lab=VSS}
N 390 790 380 790 {lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 540 760 2 1 {name=MPDCP model=sg13_hv_pmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
T {cascode gate
to vdd} 500 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 700 0 1 {name=l35 lab=vcp}
C {lab_pin.sym} 520 760 0 0 {name=l36 lab=pdb}
C {lab_pin.sym} 560 820 0 1 {name=l37 lab=VDD}
N 560 730 560 700 {lab=vcp}
N 560 790 560 820 {lab=VDD}
N 560 760 570 760 {lab=VDD}
N 570 760 570 790 {lab=VDD}
N 570 790 560 790 {lab=VDD}

C {sg13g2_pr/sg13_hv_pmos.sym} 1120 760 2 1 {name=MSW3 model=sg13_hv_pmos spiceprefix=X w=8u l=0.5u ng=1 m=1}
T {opens xm3 in pd} 1080 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 760 0 0 {name=l38 lab=PD}
C {lab_pin.sym} 1140 820 0 1 {name=l39 lab=VDD}
N 1140 790 1140 820 {lab=VDD}
N 1140 760 1150 760 {lab=VDD}
N 1150 760 1150 790 {lab=VDD}
N 1150 790 1140 790 {lab=VDD}

C {sg13g2_pr/sg13_hv_nmos.sym} 1300 760 0 0 {name=MSW1 model=sg13_hv_nmos spiceprefix=X w=4u l=0.6u ng=1 m=1}
T {opens xm1 in pd} 1260 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 760 0 0 {name=l40 lab=pdb}
C {lab_pin.sym} 1320 820 0 1 {name=l41 lab=VSS}
N 1320 790 1320 820 {lab=VSS}
N 1320 760 1330 760 {lab=VSS}
N 1330 760 1330 790 {lab=VSS}
N 1330 790 1320 790 {lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 1480 760 0 0 {name=MPDA model=sg13_hv_nmos spiceprefix=X w=1u l=0.6u ng=1 m=1}
T {holds xm2 at zero vgs
wherever x is pulled} 1440 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 760 0 0 {name=l42 lab=PD}
C {lab_pin.sym} 1510 810 0 1 {name=l43 lab=VSS}
N 1500 760 1510 760 {lab=VSS}
N 1510 760 1510 810 {lab=VSS}
N 1500 790 1500 830 {lab=X}

C {sg13g2_pr/sg13_hv_pmos.sym} 1660 760 2 1 {name=MPDB model=sg13_hv_pmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
T {holds xm4 at
zero vgs} 1620 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 1640 760 0 0 {name=l44 lab=pdb}
C {lab_pin.sym} 1690 810 0 1 {name=l45 lab=VDD}
N 1680 760 1690 760 {lab=VDD}
N 1690 760 1690 810 {lab=VDD}
N 1680 790 1680 830 {lab=X}
N 1500 830 1680 830 {lab=X}
N 1680 830 1900 830 {lab=X}

C {sg13g2_pr/sg13_hv_pmos.sym} 1980 760 2 1 {name=MPDD2 model=sg13_hv_pmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
T {pmos mirror
gate to vdd} 1940 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 760 0 0 {name=l46 lab=pdb}
C {lab_pin.sym} 2000 820 0 1 {name=l47 lab=VDD}
N 2000 790 2000 820 {lab=VDD}
N 2000 760 2010 760 {lab=VDD}
N 2010 760 2010 790 {lab=VDD}
N 2010 790 2000 790 {lab=VDD}

C {sg13g2_pr/sg13_hv_nmos.sym} 2180 760 0 0 {name=MPDD4 model=sg13_hv_nmos spiceprefix=X w=1u l=0.6u ng=1 m=1}
T {nmos mirror
gate to vss} 2140 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 2160 760 0 0 {name=l48 lab=PD}
C {lab_pin.sym} 2200 820 0 1 {name=l49 lab=VSS}
N 2200 790 2200 820 {lab=VSS}
N 2200 760 2210 760 {lab=VSS}
N 2210 760 2210 790 {lab=VSS}
N 2210 790 2200 790 {lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 2640 760 2 1 {name=MZP model=sg13_hv_pmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
T {parks z on ref} 2600 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 760 0 0 {name=l50 lab=pdb}
C {lab_pin.sym} 2670 810 0 1 {name=l51 lab=VDD}
N 2660 760 2670 760 {lab=VDD}
N 2670 760 2670 810 {lab=VDD}
N 2660 730 2660 700 {lab=Z}
N 2660 700 2820 700 {lab=Z}
N 2660 790 2660 830 {lab=REF}

C {sg13g2_pr/sg13_hv_nmos.sym} 2800 760 0 0 {name=MZN model=sg13_hv_nmos spiceprefix=X w=1u l=0.6u ng=1 m=1}
T {parks z on ref} 2760 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 2780 760 0 0 {name=l52 lab=PD}
C {lab_pin.sym} 2830 810 0 1 {name=l53 lab=VSS}
N 2820 760 2830 760 {lab=VSS}
N 2830 760 2830 810 {lab=VSS}
N 2820 790 2820 830 {lab=REF}
N 2660 830 2820 830 {lab=REF}
N 2820 830 2960 830 {lab=REF}
N 2960 830 3020 830 {lab=REF}

C {sg13g2_pr/sg13_hv_pmos.sym} 3420 760 2 1 {name=MSW3W model=sg13_hv_pmos spiceprefix=X w=8u l=0.5u ng=1 m=1}
T {opens xm3w in pd} 3380 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 3400 760 0 0 {name=l54 lab=PD}
C {lab_pin.sym} 3440 820 0 1 {name=l55 lab=VDD}
N 3440 790 3440 820 {lab=VDD}
N 3440 760 3450 760 {lab=VDD}
N 3450 760 3450 790 {lab=VDD}
N 3450 790 3440 790 {lab=VDD}

C {sg13g2_pr/sg13_hv_nmos.sym} 3600 760 0 0 {name=MSW1W model=sg13_hv_nmos spiceprefix=X w=4u l=0.6u ng=1 m=1}
T {opens xm1w in pd} 3560 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 3580 760 0 0 {name=l56 lab=pdb}
C {lab_pin.sym} 3620 820 0 1 {name=l57 lab=VSS}
N 3620 790 3620 820 {lab=VSS}
N 3620 760 3630 760 {lab=VSS}
N 3630 760 3630 790 {lab=VSS}
N 3630 790 3620 790 {lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 3780 760 0 0 {name=MPDAW model=sg13_hv_nmos spiceprefix=X w=1u l=0.6u ng=1 m=1}
T {holds xm2w at zero vgs
so w floats} 3740 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 3760 760 0 0 {name=l58 lab=PD}
C {lab_pin.sym} 3810 810 0 1 {name=l59 lab=VSS}
N 3800 760 3810 760 {lab=VSS}
N 3810 760 3810 810 {lab=VSS}
N 3800 790 3800 830 {lab=W}

C {sg13g2_pr/sg13_hv_pmos.sym} 3960 760 2 1 {name=MPDBW model=sg13_hv_pmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
T {holds xm4w at zero vgs
so w floats} 3920 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 3940 760 0 0 {name=l60 lab=pdb}
C {lab_pin.sym} 3990 810 0 1 {name=l61 lab=VDD}
N 3980 760 3990 760 {lab=VDD}
N 3990 760 3990 810 {lab=VDD}
N 3980 790 3980 830 {lab=W}
N 3800 830 3980 830 {lab=W}
N 3980 830 4200 830 {lab=W}
