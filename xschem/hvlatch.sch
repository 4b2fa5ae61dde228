v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=D}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=G}
C {opin.sym} -400 -250 0 0 {name=p6 lab=Q}
C {opin.sym} -400 -220 0 0 {name=p7 lab=QB}
T {INPUT} 0 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=DB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDD}
T {inverter on the core supply, drives one 6 um gate} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=DB}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=D}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {half the PMOS width} 360 40 0 0 0.2 0.2 {}
T {WRITE} 640 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=M3 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=QB}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=D}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=write_tail}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {thick oxide at core-supply gate drive, as in lvlup. With M5 in series it holds QB at 0.16 V against a fully open M7 at ss, -40 C, 1.08 V and 3.6 V.} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M4 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=Q}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=DB}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=write_tail}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {as M3} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=M5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=write_tail}
C {lab_pin.sym} 1300 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1260 0 0 0 {name=l19 lab=G}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
T {open in phase 1 only, and with a full VDD gate drive it costs the write path about 30 mV} 1320 40 0 0 0.2 0.2 {}
T {STORE} 0 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M6 l=0.7u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=QB}
C {lab_pin.sym} 20 290 0 1 {name=l23 lab=Q}
C {lab_pin.sym} 20 260 0 1 {name=l24 lab=VDD}
T {loses to the write path at the worst point. As a chop latch each output drives the switch gates of both choppers of its integrator, four 4 um PMOS and four 2 um NMOS, about 63 fF by the model's oxide, about 90 fF drawn with the route in int1; lvl checks only 30 fF. Its slow rise makes the chopper paths overlap at a turn (the note on the chopper overlap).} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 260 0 0 {name=M7 l=0.7u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 300 260 0 0 {name=l26 lab=Q}
C {lab_pin.sym} 340 290 0 1 {name=l27 lab=QB}
C {lab_pin.sym} 340 260 0 1 {name=l28 lab=VDD}
T {as M6} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 260 0 0 {name=M8 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l29 lab=Q}
C {lab_pin.sym} 620 260 0 0 {name=l30 lab=QB}
C {lab_pin.sym} 660 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 660 260 0 1 {name=l32 lab=VSS}
T {holds the low side in phase 2, minimum device} 680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 260 0 0 {name=M9 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l33 lab=QB}
C {lab_pin.sym} 940 260 0 0 {name=l34 lab=Q}
C {lab_pin.sym} 980 290 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 980 260 0 1 {name=l36 lab=VSS}
T {as M8} 1000 300 0 0 0.2 0.2 {}
