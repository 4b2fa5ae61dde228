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
T {input inverter on the core supply, drives one 6 um gate} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=AB}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {half the PMOS width} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=M3 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=X}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {thick oxide takes VDD on its drain, so no cascode. At 1.08 V of gate drive (ss, -40 C) 6 um holds X at 0.22 V against a fully open M5 at 3.6 V.} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M4 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=XB}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=AB}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {as M3} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=M5 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=XB}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=X}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VDD}
T {minimum device, loses to M3 at the worst point and still lifts X in 0.5 ns} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M6 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=X}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=XB}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=VDD}
T {as M5} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M7P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=X}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=Y}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VDD}
T {output buffer, the clock generator's inputs (about 40 fF) in 0.4 ns} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 260 0 0 {name=M7N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l29 lab=Y}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=X}
C {lab_pin.sym} 340 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 340 260 0 1 {name=l32 lab=VSS}
T {half the PMOS width} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 260 0 0 {name=M8P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=XB}
C {lab_pin.sym} 660 290 0 1 {name=l35 lab=YB}
C {lab_pin.sym} 660 260 0 1 {name=l36 lab=VDD}
T {as M7P, keeps X and XB equally loaded} 680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 260 0 0 {name=M8N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l37 lab=YB}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=XB}
C {lab_pin.sym} 980 290 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 980 260 0 1 {name=l40 lab=VSS}
T {as M7N} 1000 300 0 0 0.2 0.2 {}
