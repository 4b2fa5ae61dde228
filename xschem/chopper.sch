v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1100 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1100 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1100 -240 0 0 {name=p3 lab=A}
C {iopin.sym} -1100 -210 0 0 {name=p4 lab=B}
C {iopin.sym} -1100 -180 0 0 {name=p5 lab=YA}
C {iopin.sym} -1100 -150 0 0 {name=p6 lab=YB}
C {ipin.sym} -1100 -120 0 0 {name=p7 lab=S}
C {ipin.sym} -1100 -90 0 0 {name=p8 lab=SB}
T {Four transmission gates. SB high passes A to YA and B to YB,
S high crosses them. The YA half on the left mirrors the YB half.} -900 -560 0 0 0.25 0.25 {}
N -900 0 -820 0 {lab=A}
C {lab_pin.sym} -900 0 0 0 {name=l1 lab=A}
N -820 -320 -820 0 {lab=A}
N -820 0 -820 320 {lab=A}
N -820 -320 -680 -320 {lab=A}
N -680 -320 320 -320 {lab=A}
N -820 320 -680 320 {lab=A}
N -680 320 320 320 {lab=A}
N 820 0 900 0 {lab=B}
C {lab_pin.sym} 900 0 0 1 {name=l2 lab=B}
N 820 -360 820 0 {lab=B}
N 820 0 820 360 {lab=B}
N -320 -360 680 -360 {lab=B}
N 680 -360 820 -360 {lab=B}
N -320 360 680 360 {lab=B}
N 680 360 820 360 {lab=B}
T {straight A to YA} -720 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 120 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -720 120 0 0 {name=l3 lab=STRAIGHT_N}
N -680 120 -600 120 {lab=VSS}
C {lab_pin.sym} -600 120 0 1 {name=l4 lab=VSS}
N -680 150 -680 320 {lab=A}
N -680 0 -680 90 {lab=YA}
T {about 1.5 kohm with M2
near 1.5 V, wider adds
charge injection} -640 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -120 0 0 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -720 -120 0 0 {name=l5 lab=STRAIGHT_P}
N -680 -120 -600 -120 {lab=VDD}
C {lab_pin.sym} -600 -120 0 1 {name=l6 lab=VDD}
N -680 -320 -680 -150 {lab=A}
N -680 -90 -680 0 {lab=YA}
N -680 0 -320 0 {lab=YA}
T {twice M1 for equal
on-resistance and
opposite charge} -640 -260 0 0 0.2 0.2 {}
T {straight B to YB} 600 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 120 0 1 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l7 lab=STRAIGHT_N}
N 600 120 680 120 {lab=VSS}
C {lab_pin.sym} 600 120 0 0 {name=l8 lab=VSS}
N 680 150 680 360 {lab=B}
N 680 0 680 90 {lab=YB}
T {mirror of M1 in the YB
half, equal to it so the
halves stay balanced} 400 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -120 0 1 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -120 0 1 {name=l9 lab=STRAIGHT_P}
N 600 -120 680 -120 {lab=VDD}
C {lab_pin.sym} 600 -120 0 0 {name=l10 lab=VDD}
N 680 -360 680 -150 {lab=B}
N 680 -90 680 0 {lab=YB}
N 320 0 680 0 {lab=YB}
T {mirror of M2, equal
to it so the halves
stay balanced} 400 -260 0 0 0.2 0.2 {}
T {crossed A to YB} 260 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 120 0 1 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 120 0 1 {name=l11 lab=CROSSED_N}
N 240 120 320 120 {lab=VSS}
C {lab_pin.sym} 240 120 0 0 {name=l12 lab=VSS}
N 320 150 320 320 {lab=A}
N 320 0 320 90 {lab=YB}
T {equal to M3, so YB sees
the same switch in both
chop phases} 40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -120 0 1 {name=M6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -120 0 1 {name=l13 lab=CROSSED_P}
N 240 -120 320 -120 {lab=VDD}
C {lab_pin.sym} 240 -120 0 0 {name=l14 lab=VDD}
N 320 -320 320 -150 {lab=A}
N 320 -90 320 0 {lab=YB}
N 160 0 320 0 {lab=YB}
C {lab_pin.sym} 160 0 0 0 {name=l15 lab=YB}
T {equal to M4, the
PMOS partner of M5} 40 -260 0 0 0.2 0.2 {}
T {crossed B to YA} -360 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -340 120 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -360 120 0 0 {name=l16 lab=CROSSED_N}
N -320 120 -240 120 {lab=VSS}
C {lab_pin.sym} -240 120 0 1 {name=l17 lab=VSS}
N -320 150 -320 360 {lab=B}
N -320 0 -320 90 {lab=YA}
T {equal to M1, so YA sees
the same switch in both
chop phases} -280 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -340 -120 0 0 {name=M8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -360 -120 0 0 {name=l18 lab=CROSSED_P}
N -320 -120 -240 -120 {lab=VDD}
C {lab_pin.sym} -240 -120 0 1 {name=l19 lab=VDD}
N -320 -360 -320 -150 {lab=B}
N -320 -90 -320 0 {lab=YA}
N -320 0 -160 0 {lab=YA}
C {lab_pin.sym} -160 0 0 1 {name=l20 lab=YA}
T {equal to M2, the
PMOS partner of M7} -280 -260 0 0 0.2 0.2 {}
T {DRIVE} -1300 520 0 0 0.25 0.25 {}
T {Each path has its own gate pair, made from its select line by two
skewed inverters. A fast edge turns a path off and a slow one turns it on.
The latch's falling line leads its rising line, and every turn-off follows
the falling line, so the paths break before they make.} -1300 1100 0 0 0.25 0.25 {}
N -1160 600 -1080 600 {lab=VDD}
C {lab_pin.sym} -1160 600 0 0 {name=l21 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 720 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1080 600 -1080 690 {lab=VDD}
N -1080 720 -1060 720 {lab=VDD}
N -1060 720 -1060 670 {lab=VDD}
N -1080 670 -1060 670 {lab=VDD}
N -1120 720 -1160 720 {lab=S}
N -1160 720 -1160 800 {lab=S}
N -1160 800 -1160 880 {lab=S}
N -1160 880 -1120 880 {lab=S}
N -1220 800 -1160 800 {lab=S}
C {lab_pin.sym} -1220 800 0 0 {name=l22 lab=S}
N -1080 750 -1080 800 {lab=CROSSED_P}
N -1080 800 -1080 850 {lab=CROSSED_P}
N -1080 800 -960 800 {lab=CROSSED_P}
C {lab_pin.sym} -960 800 0 1 {name=l23 lab=CROSSED_P}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 880 0 0 {name=M10 l=2u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1080 910 -1080 1000 {lab=VSS}
N -1160 1000 -1080 1000 {lab=VSS}
C {lab_pin.sym} -1160 1000 0 0 {name=l24 lab=VSS}
N -1080 880 -1060 880 {lab=VSS}
N -1060 880 -1060 930 {lab=VSS}
N -1080 930 -1060 930 {lab=VSS}
T {CROSSED_P} -1200 540 0 0 0.2 0.2 {}
T {2 um lifts the two 4 um
PMOS gates, about 21 fF,
in a few hundred ps, so
the path turns off fast} -1010 630 0 0 0.2 0.2 {}
T {long and narrow, so the
PMOS gates fall slowly
and the path turns on late} -1010 910 0 0 0.2 0.2 {}
N -460 600 -380 600 {lab=VDD}
C {lab_pin.sym} -460 600 0 0 {name=l25 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 720 0 0 {name=M11 l=1u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -380 600 -380 690 {lab=VDD}
N -380 720 -360 720 {lab=VDD}
N -360 720 -360 670 {lab=VDD}
N -380 670 -360 670 {lab=VDD}
N -420 720 -460 720 {lab=CROSSED_P}
N -460 720 -460 800 {lab=CROSSED_P}
N -460 800 -460 880 {lab=CROSSED_P}
N -460 880 -420 880 {lab=CROSSED_P}
N -520 800 -460 800 {lab=CROSSED_P}
C {lab_pin.sym} -520 800 0 0 {name=l26 lab=CROSSED_P}
N -380 750 -380 800 {lab=CROSSED_N}
N -380 800 -380 850 {lab=CROSSED_N}
N -380 800 -260 800 {lab=CROSSED_N}
C {lab_pin.sym} -260 800 0 1 {name=l27 lab=CROSSED_N}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 880 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -380 910 -380 1000 {lab=VSS}
N -460 1000 -380 1000 {lab=VSS}
C {lab_pin.sym} -460 1000 0 0 {name=l28 lab=VSS}
N -380 880 -360 880 {lab=VSS}
N -360 880 -360 930 {lab=VSS}
N -380 930 -360 930 {lab=VSS}
T {CROSSED_N} -500 540 0 0 0.2 0.2 {}
T {weak, so the NMOS gates
rise only after the PMOS
gates have fallen} -310 630 0 0 0.2 0.2 {}
T {1 um pulls the two 2 um
NMOS gates, about 10 fF,
down as CROSSED_P rises} -310 910 0 0 0.2 0.2 {}
N 240 600 320 600 {lab=VDD}
C {lab_pin.sym} 240 600 0 0 {name=l29 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 720 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 320 600 320 690 {lab=VDD}
N 320 720 340 720 {lab=VDD}
N 340 720 340 670 {lab=VDD}
N 320 670 340 670 {lab=VDD}
N 280 720 240 720 {lab=SB}
N 240 720 240 800 {lab=SB}
N 240 800 240 880 {lab=SB}
N 240 880 280 880 {lab=SB}
N 180 800 240 800 {lab=SB}
C {lab_pin.sym} 180 800 0 0 {name=l30 lab=SB}
N 320 750 320 800 {lab=STRAIGHT_P}
N 320 800 320 850 {lab=STRAIGHT_P}
N 320 800 440 800 {lab=STRAIGHT_P}
C {lab_pin.sym} 440 800 0 1 {name=l31 lab=STRAIGHT_P}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 880 0 0 {name=M14 l=2u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 910 320 1000 {lab=VSS}
N 240 1000 320 1000 {lab=VSS}
C {lab_pin.sym} 240 1000 0 0 {name=l32 lab=VSS}
N 320 880 340 880 {lab=VSS}
N 340 880 340 930 {lab=VSS}
N 320 930 340 930 {lab=VSS}
T {STRAIGHT_P} 200 540 0 0 0.2 0.2 {}
T {equal to M9, so that
both paths turn alike} 390 630 0 0 0.2 0.2 {}
T {equal to M10, so that
both paths turn alike} 390 910 0 0 0.2 0.2 {}
N 940 600 1020 600 {lab=VDD}
C {lab_pin.sym} 940 600 0 0 {name=l33 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 720 0 0 {name=M15 l=1u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 600 1020 690 {lab=VDD}
N 1020 720 1040 720 {lab=VDD}
N 1040 720 1040 670 {lab=VDD}
N 1020 670 1040 670 {lab=VDD}
N 980 720 940 720 {lab=STRAIGHT_P}
N 940 720 940 800 {lab=STRAIGHT_P}
N 940 800 940 880 {lab=STRAIGHT_P}
N 940 880 980 880 {lab=STRAIGHT_P}
N 880 800 940 800 {lab=STRAIGHT_P}
C {lab_pin.sym} 880 800 0 0 {name=l34 lab=STRAIGHT_P}
N 1020 750 1020 800 {lab=STRAIGHT_N}
N 1020 800 1020 850 {lab=STRAIGHT_N}
N 1020 800 1140 800 {lab=STRAIGHT_N}
C {lab_pin.sym} 1140 800 0 1 {name=l35 lab=STRAIGHT_N}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 880 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 910 1020 1000 {lab=VSS}
N 940 1000 1020 1000 {lab=VSS}
C {lab_pin.sym} 940 1000 0 0 {name=l36 lab=VSS}
N 1020 880 1040 880 {lab=VSS}
N 1040 880 1040 930 {lab=VSS}
N 1020 930 1040 930 {lab=VSS}
T {STRAIGHT_N} 900 540 0 0 0.2 0.2 {}
T {equal to M11, so that
both paths turn alike} 1090 630 0 0 0.2 0.2 {}
T {equal to M12, so that
both paths turn alike} 1090 910 0 0 0.2 0.2 {}
