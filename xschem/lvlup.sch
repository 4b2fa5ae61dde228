v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=A}
C {opin.sym} -400 -280 0 0 {name=p5 lab=Y}
C {opin.sym} -400 -250 0 0 {name=p6 lab=YB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=AB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDD}
T {input inverter on the core supply} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=AB}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=XL}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {thin-oxide pull-down, full VDDD drive} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=XBL}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=AB}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=M5 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=X}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=VDDD}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=XL}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
T {cascode keeps XL below VDDD} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M6 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=XB}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=VDDD}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=XBL}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M7 l=1.5u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=XB}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=X}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VDD}
T {weak so that 1.08 V wins at 3.6 V ss} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 260 0 0 {name=M8 l=1.5u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=X}
C {lab_pin.sym} 340 290 0 1 {name=l31 lab=XB}
C {lab_pin.sym} 340 260 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 260 0 0 {name=M9P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=X}
C {lab_pin.sym} 660 290 0 1 {name=l35 lab=Y}
C {lab_pin.sym} 660 260 0 1 {name=l36 lab=VDD}
T {output buffer} 680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 260 0 0 {name=M9N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l37 lab=Y}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=X}
C {lab_pin.sym} 980 290 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 980 260 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 260 0 0 {name=M10P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1260 260 0 0 {name=l42 lab=XB}
C {lab_pin.sym} 1300 290 0 1 {name=l43 lab=YB}
C {lab_pin.sym} 1300 260 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 260 0 0 {name=M10N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l45 lab=YB}
C {lab_pin.sym} 1580 260 0 0 {name=l46 lab=XB}
C {lab_pin.sym} 1620 290 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1620 260 0 1 {name=l48 lab=VSS}
