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
C {lab_pin.sym} -720 120 0 0 {name=l3 lab=SB}
N -680 120 -600 120 {lab=VSS}
C {lab_pin.sym} -600 120 0 1 {name=l4 lab=VSS}
N -680 150 -680 320 {lab=A}
N -680 0 -680 90 {lab=YA}
T {about 1.5 kohm with M2
near 1.5 V, wider adds
charge injection} -640 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -120 0 0 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -720 -120 0 0 {name=l5 lab=S}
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
C {lab_pin.sym} 720 120 0 1 {name=l7 lab=SB}
N 600 120 680 120 {lab=VSS}
C {lab_pin.sym} 600 120 0 0 {name=l8 lab=VSS}
N 680 150 680 360 {lab=B}
N 680 0 680 90 {lab=YB}
T {mirror of M1 in the YB
half, equal to it so the
halves stay balanced} 400 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -120 0 1 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -120 0 1 {name=l9 lab=S}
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
C {lab_pin.sym} 360 120 0 1 {name=l11 lab=S}
N 240 120 320 120 {lab=VSS}
C {lab_pin.sym} 240 120 0 0 {name=l12 lab=VSS}
N 320 150 320 320 {lab=A}
N 320 0 320 90 {lab=YB}
T {equal to M3, so YB sees
the same switch in both
chop phases} 40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -120 0 1 {name=M6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -120 0 1 {name=l13 lab=SB}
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
C {lab_pin.sym} -360 120 0 0 {name=l16 lab=S}
N -320 120 -240 120 {lab=VSS}
C {lab_pin.sym} -240 120 0 1 {name=l17 lab=VSS}
N -320 150 -320 360 {lab=B}
N -320 0 -320 90 {lab=YA}
T {equal to M1, so YA sees
the same switch in both
chop phases} -280 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -340 -120 0 0 {name=M8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -360 -120 0 0 {name=l18 lab=SB}
N -320 -120 -240 -120 {lab=VDD}
C {lab_pin.sym} -240 -120 0 1 {name=l19 lab=VDD}
N -320 -360 -320 -150 {lab=B}
N -320 -90 -320 0 {lab=YA}
N -320 0 -160 0 {lab=YA}
C {lab_pin.sym} -160 0 0 1 {name=l20 lab=YA}
T {equal to M2, the
PMOS partner of M7} -280 -260 0 0 0.2 0.2 {}
