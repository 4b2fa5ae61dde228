v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=A}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=B}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=YA}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=YB}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=S}
C {ipin.sym} -300 -90 0 0 {name=p8 lab=SB}
T {straight path A to YA} 0 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=SB}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=YA}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=A}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {about 1.5 kohm with M2 near 1.5 V; larger adds injection} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=S}
C {lab_pin.sym} 20 90 0 1 {name=l6 lab=A}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=YA}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=VDD}
T {twice the NMOS width for equal on-resistance and charge} 40 160 0 0 0.2 0.2 {}
T {straight path B to YB} 400 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=SB}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=YB}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=B}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 120 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=l13 lab=S}
C {lab_pin.sym} 420 90 0 1 {name=l14 lab=B}
C {lab_pin.sym} 420 150 0 1 {name=l15 lab=YB}
C {lab_pin.sym} 420 120 0 1 {name=l16 lab=VDD}
T {crossed path A to YB} 800 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=S}
C {lab_pin.sym} 820 -30 0 1 {name=l18 lab=YB}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=A}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 120 0 0 {name=M6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 120 0 0 {name=l21 lab=SB}
C {lab_pin.sym} 820 90 0 1 {name=l22 lab=A}
C {lab_pin.sym} 820 150 0 1 {name=l23 lab=YB}
C {lab_pin.sym} 820 120 0 1 {name=l24 lab=VDD}
T {crossed path B to YA} 1200 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=S}
C {lab_pin.sym} 1220 -30 0 1 {name=l26 lab=YA}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=B}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 120 0 0 {name=M8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 120 0 0 {name=l29 lab=SB}
C {lab_pin.sym} 1220 90 0 1 {name=l30 lab=B}
C {lab_pin.sym} 1220 150 0 1 {name=l31 lab=YA}
C {lab_pin.sym} 1220 120 0 1 {name=l32 lab=VDD}
