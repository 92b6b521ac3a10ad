v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quarter-scale copy of the cfoa's z to w diamond} 0 -360 0 0 0.3 0.3 {}
C {iopin.sym} 0 0 0 1 {name=p0 lab=Z}
C {iopin.sym} 1040 0 0 0 {name=p1 lab=OUT}
C {iopin.sym} -80 500 0 1 {name=p2 lab=PD}
C {iopin.sym} 100 -220 0 1 {name=p3 lab=IBP}
C {iopin.sym} 100 220 0 1 {name=p4 lab=IBN}
C {iopin.sym} -80 -300 0 1 {name=p5 lab=VDD}
C {iopin.sym} -80 300 0 1 {name=p6 lab=VSS}

N 0 0 150 0 {lab=Z}
N 150 -100 150 0 {lab=Z}
N 150 0 150 100 {lab=Z}
N 150 -100 200 -100 {lab=Z}
N 150 100 200 100 {lab=Z}

T {shifters} 200 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -220 0 0 {name=MPS model=sg13_hv_pmos spiceprefix=X w=6u l=1u ng=1 m=1}
T {10u source, quarter of xmps2} 270 -250 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 -250 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 240 -220 0 1 {name=l3 lab=VDD}
N 100 -220 200 -220 {lab=IBP}
N 240 -190 240 -160 {lab=aw}
N 240 -160 240 -130 {lab=aw}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -100 0 0 {name=M1 model=sg13_hv_pmos spiceprefix=X w=6u l=0.4u ng=1 m=1}
T {quarter of xm1w, own well on its source} 110 -140 0 0 0.15 0.15 {}
N 240 -100 280 -100 {lab=aw}
N 280 -100 280 -160 {lab=aw}
N 280 -160 240 -160 {lab=aw}
C {lab_wire.sym} 320 -160 0 0 {name=l4 lab=aw}

C {sg13g2_pr/sg13_hv_nmos.sym} 220 100 0 0 {name=M3 model=sg13_hv_nmos spiceprefix=X w=1.5u l=0.45u ng=1 m=1}
T {quarter of xm3w, isolated well} 110 120 0 0 0.15 0.15 {}
N 240 130 240 160 {lab=bw}
N 240 160 240 190 {lab=bw}
N 240 100 280 100 {lab=bw}
N 280 100 280 160 {lab=bw}
N 280 160 240 160 {lab=bw}
C {lab_wire.sym} 260 160 0 0 {name=l5 lab=bw}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 220 0 0 {name=MNS model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
T {10u sink, quarter of xmns2} 270 230 0 0 0.15 0.15 {}
N 100 220 200 220 {lab=IBN}
C {lab_pin.sym} 240 250 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 240 220 0 1 {name=l7 lab=VSS}

N 280 -160 360 -160 {lab=aw}
N 360 -160 360 -60 {lab=aw}
N 360 -60 400 -60 {lab=aw}
N 280 160 360 160 {lab=bw}
N 360 160 360 60 {lab=bw}
N 360 60 400 60 {lab=bw}

T {output} 420 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -60 0 0 {name=M2 model=sg13_hv_nmos spiceprefix=X w=6u l=0.45u ng=2 m=1}
T {quarter of xm2w, 4x rw sets the gain into 10 kOhm} 490 -100 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 -90 0 1 {name=l8 lab=VDD}
N 440 -30 440 0 {lab=OUT}
N 440 -60 480 -60 {lab=OUT}
N 480 -60 480 0 {lab=OUT}
N 440 0 480 0 {lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 60 0 0 {name=M4 model=sg13_hv_pmos spiceprefix=X w=24u l=0.4u ng=4 m=1}
T {quarter of xm4w} 490 80 0 0 0.15 0.15 {}
N 440 30 440 0 {lab=OUT}
N 440 60 480 60 {lab=OUT}
N 480 60 480 0 {lab=OUT}
C {lab_pin.sym} 440 90 0 1 {name=l9 lab=VSS}
N 480 0 600 0 {lab=OUT}
N 600 0 720 0 {lab=OUT}
N 720 0 760 0 {lab=OUT}
N 760 0 960 0 {lab=OUT}
N 960 0 1040 0 {lab=OUT}

T {wells} 740 -280 0 0 0.25 0.25 {}
T {n-well diodes are isolboxes with isosub on the nwell pin, which shorts the p-well diode
and leaves the kit's ddnwpsub, because signoff refuses a bare ddnwpsub in a cell} 740 -250 0 0 0.15 0.15 {}
N 660 -160 720 -160 {lab=aw}
N 720 -160 760 -160 {lab=aw}
N 720 -160 720 -100 {lab=aw}
N 720 -100 760 -100 {lab=aw}
C {sg13g2_pr/isolbox.sym} 760 -100 0 0 {name=DW1 model=isolbox spiceprefix=X w=3.38u l=9.12u m=1}
T {source-tied well of m1, as the cfoa's drawn wells:
0.78 um a finger plus 2.6 um, by 6 um plus 3.12 um} 800 -190 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 -40 0 1 {name=l31 lab=VSS}
C {sg13g2_pr/isolbox.sym} 760 60 0 0 {name=DW2 model=isolbox spiceprefix=X w=5.72u l=9.12u m=1}
T {source-tied well of m4, as drawn for
cfoa xm1, the same device} 800 130 0 0 0.15 0.15 {}
N 720 0 720 60 {lab=OUT}
N 720 60 760 60 {lab=OUT}
C {lab_pin.sym} 760 120 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/isolbox.sym} 960 60 0 0 {name=DI2 model=isolbox spiceprefix=X w=5u l=5u m=1}
T {isolated well of xm2} 990 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 60 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 960 120 0 1 {name=l11 lab=VSS}
C {sg13g2_pr/isolbox.sym} 900 280 0 0 {name=DI1 model=isolbox spiceprefix=X w=3u l=4u m=1}
T {isolated well of xm3} 930 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 280 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 900 340 0 1 {name=l13 lab=VSS}
N 360 160 860 160 {lab=bw}
N 860 160 900 160 {lab=bw}
N 900 160 900 220 {lab=bw}

T {power down} -80 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 460 0 0 {name=MIP model=sg13_hv_pmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 60 430 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 60 460 0 1 {name=l15 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 540 0 0 {name=MIN model=sg13_hv_nmos spiceprefix=X w=1u l=0.6u ng=1 m=1}
C {lab_pin.sym} 60 570 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 60 540 0 1 {name=l17 lab=VSS}
T {inverter, gates see the full supply} -40 600 0 0 0.15 0.15 {}
N -80 500 0 500 {lab=PD}
N 0 460 0 500 {lab=PD}
N 0 500 0 540 {lab=PD}
N 0 460 20 460 {lab=PD}
N 0 540 20 540 {lab=PD}
N 60 490 60 500 {lab=pdb}
N 60 500 60 510 {lab=pdb}
N 60 500 120 500 {lab=pdb}
C {lab_pin.sym} 120 500 0 1 {name=l18 lab=pdb}

C {sg13g2_pr/sg13_hv_pmos.sym} 380 520 0 0 {name=MSW3 model=sg13_hv_pmos spiceprefix=X w=8u l=0.5u ng=1 m=1}
T {opens xm3} 340 620 0 0 0.15 0.15 {}
C {lab_pin.sym} 360 520 0 0 {name=l19 lab=PD}
C {lab_pin.sym} 400 490 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 400 520 0 1 {name=l21 lab=VDD}
N 240 70 300 70 {lab=m3d}
C {lab_wire.sym} 270 70 0 0 {name=l30 lab=m3d}
N 300 70 300 600 {lab=m3d}
N 300 600 400 600 {lab=m3d}
N 400 600 400 550 {lab=m3d}

C {sg13g2_pr/sg13_hv_nmos.sym} 500 520 0 0 {name=MSW1 model=sg13_hv_nmos spiceprefix=X w=4u l=0.6u ng=1 m=1}
T {opens xm1} 470 620 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 520 0 0 {name=l22 lab=pdb}
C {lab_pin.sym} 520 550 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 520 0 1 {name=l24 lab=VSS}
N 240 -70 320 -70 {lab=m1d}
C {lab_wire.sym} 290 -70 0 0 {name=l29 lab=m1d}
N 320 -70 320 440 {lab=m1d}
N 320 440 520 440 {lab=m1d}
N 520 440 520 490 {lab=m1d}

C {sg13g2_pr/sg13_hv_nmos.sym} 640 520 0 0 {name=MPDA model=sg13_hv_nmos spiceprefix=X w=1u l=0.6u ng=1 m=1}
T {holds xm2 at zero vgs} 600 620 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 520 0 0 {name=l25 lab=PD}
C {lab_pin.sym} 660 520 0 1 {name=l26 lab=VSS}
N 360 -160 660 -160 {lab=aw}
N 660 -160 660 490 {lab=aw}
N 660 550 660 580 {lab=OUT}
N 660 580 700 580 {lab=OUT}
N 700 580 700 420 {lab=OUT}
N 600 0 600 420 {lab=OUT}
N 600 420 700 420 {lab=OUT}
N 700 420 800 420 {lab=OUT}
N 800 420 800 490 {lab=OUT}

C {sg13g2_pr/sg13_hv_pmos.sym} 780 520 0 0 {name=MPDB model=sg13_hv_pmos spiceprefix=X w=2u l=0.5u ng=1 m=1}
T {holds xm4 at zero vgs} 740 620 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 520 0 0 {name=l27 lab=pdb}
C {lab_pin.sym} 800 520 0 1 {name=l28 lab=VDD}
N 860 160 860 640 {lab=bw}
N 860 640 800 640 {lab=bw}
N 800 640 800 550 {lab=bw}
