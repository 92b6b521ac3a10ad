v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -120 100 0 1 {name=p0 lab=A}
C {iopin.sym} 1280 100 0 0 {name=p1 lab=Y}
C {iopin.sym} -120 300 0 1 {name=p2 lab=P}
C {iopin.sym} -120 -120 0 1 {name=p3 lab=VDDD}
C {iopin.sym} -120 -80 0 1 {name=p4 lab=VDD}
C {iopin.sym} -120 -40 0 1 {name=p5 lab=VSS}

T {complement of A, core supply} 40 -60 0 0 0.25 0.25 {}
N -120 100 20 100 {lab=A}
N 20 100 80 100 {lab=A}
N 80 40 80 100 {lab=A}
N 80 100 80 160 {lab=A}
C {lab_wire.sym} 20 100 0 0 {name=l1 lab=A}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 40 0 0 {name=MPI model=sg13_hv_pmos spiceprefix=X w=1u l=0.4u ng=1 m=1}
T {twice mni, hv pmos is weak at 1.08 V;
sees only VDDD, so minimum L} -30 -20 0 1 0.15 0.15 {}
C {lab_pin.sym} 120 10 0 1 {name=l2 lab=VDDD}
C {lab_pin.sym} 120 40 0 1 {name=l3 lab=VDDD}
N 120 70 120 100 {lab=AN}
N 120 100 120 130 {lab=AN}
C {lab_wire.sym} 160 100 0 0 {name=l4 lab=AN}
N 120 100 200 100 {lab=AN}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 160 0 0 {name=MNI model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.45u ng=1 m=1}
T {drives only the gate of mn2} -30 190 0 1 0.15 0.15 {}
C {lab_pin.sym} 120 190 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 120 160 0 1 {name=l6 lab=VSS}

T {latch} 380 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 40 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X w=0.3u l=3u ng=1 m=1}
T {narrow and long so that mn1 with VDDD on its gate
outdrives it at least 4:1 at every corner} 250 -30 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 40 0 0 {name=l7 lab=X}
C {lab_pin.sym} 420 10 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 420 40 0 1 {name=l9 lab=VDD}
N 420 70 420 100 {lab=XB}
N 420 100 420 130 {lab=XB}
C {lab_wire.sym} 460 100 0 0 {name=l10 lab=XB}
N 420 100 500 100 {lab=XB}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 160 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X w=3u l=0.6u ng=1 m=1}
T {overpowers mp1 with only VDDD on its gate;
L 0.6 for VDD across gate and drain} 250 210 0 0 0.15 0.15 {}
C {lab_pin.sym} 380 160 0 0 {name=l11 lab=A}
C {lab_pin.sym} 420 190 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 420 160 0 1 {name=l13 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 700 40 0 1 {name=MP2 model=sg13_hv_pmos spiceprefix=X w=0.3u l=3u ng=1 m=1}
T {same as mp1} 720 -20 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 40 0 1 {name=l14 lab=XB}
C {lab_pin.sym} 680 10 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 680 40 0 0 {name=l16 lab=VDD}
N 680 70 680 100 {lab=X}
N 680 100 680 130 {lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 160 0 1 {name=MN2 model=sg13_hv_nmos spiceprefix=X w=3u l=0.6u ng=1 m=1}
T {same as mn1} 720 215 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 160 0 1 {name=l17 lab=AN}
C {lab_pin.sym} 680 190 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 680 160 0 0 {name=l19 lab=VSS}
N 680 100 800 100 {lab=X}
C {lab_wire.sym} 760 100 0 0 {name=l20 lab=X}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MNK1 model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.6u ng=1 m=1}
T {keepers hold the low node while VDDD is off;
smallest device that stands VDD on its gate} 250 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 270 0 1 {name=l31 lab=XB}
C {lab_pin.sym} 380 300 0 0 {name=l32 lab=X}
C {lab_pin.sym} 420 330 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 1 {name=MNK2 model=sg13_hv_nmos spiceprefix=X w=0.3u l=0.6u ng=1 m=1}
T {same as mnk1} 720 330 0 0 0.15 0.15 {}
C {lab_pin.sym} 680 270 0 0 {name=l35 lab=X}
C {lab_pin.sym} 720 300 0 1 {name=l36 lab=XB}
C {lab_pin.sym} 680 330 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 680 300 0 0 {name=l38 lab=VSS}

T {preset} 830 200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 270 0 0 {name=CP model=cap_cmim spiceprefix=X w=4u l=4u m=1}
T {25 fF ties X to P while VDD ramps, far more
than the few fF that xb has, so the latch
wakes with X at P whatever the mismatch} 820 320 0 0 0.15 0.15 {}
N 800 100 800 240 {lab=X}
N 800 300 800 340 {lab=P}
C {lab_pin.sym} 800 340 0 0 {name=l21 lab=P}

T {output} 880 -60 0 0 0.25 0.25 {}
N 800 100 880 100 {lab=X}
N 880 40 880 100 {lab=X}
N 880 100 880 160 {lab=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 40 0 0 {name=MP3 model=sg13_hv_pmos spiceprefix=X w=1u l=0.5u ng=1 m=1}
T {small, keeps the latch lightly loaded} 900 -30 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 10 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 920 40 0 1 {name=l23 lab=VDD}
N 920 70 920 100 {lab=Z}
N 920 100 920 130 {lab=Z}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 160 0 0 {name=MN3 model=sg13_hv_nmos spiceprefix=X w=0.5u l=0.6u ng=1 m=1}
T {half of mp3} 940 215 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 190 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 920 160 0 1 {name=l25 lab=VSS}
N 920 100 1080 100 {lab=Z}
C {lab_wire.sym} 1000 100 0 0 {name=l26 lab=Z}

N 1080 40 1080 100 {lab=Z}
N 1080 100 1080 160 {lab=Z}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 40 0 0 {name=MP4 model=sg13_hv_pmos spiceprefix=X w=4u l=0.5u ng=1 m=1}
T {charges 0.3 pF and the switch gates
in a few ns} 1100 -30 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 10 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1120 40 0 1 {name=l28 lab=VDD}
N 1120 70 1120 100 {lab=Y}
N 1120 100 1120 130 {lab=Y}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 160 0 0 {name=MN4 model=sg13_hv_nmos spiceprefix=X w=2u l=0.6u ng=1 m=1}
T {half of mp4} 1140 215 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 190 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1120 160 0 1 {name=l30 lab=VSS}
N 1120 100 1280 100 {lab=Y}
