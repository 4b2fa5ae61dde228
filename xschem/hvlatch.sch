v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -370 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -500 -340 0 0 {name=p3 lab=VSS}
C {ipin.sym} -500 -310 0 0 {name=p4 lab=D}
C {ipin.sym} -500 -280 0 0 {name=p5 lab=G}
C {opin.sym} -500 -250 0 0 {name=p6 lab=Q}
C {opin.sym} -500 -220 0 0 {name=p7 lab=QB}
N -100 -400 100 -400 {lab=VDDD}
C {lab_pin.sym} -100 -400 0 0 {name=l1 lab=VDDD}
N 260 -400 1100 -400 {lab=VDD}
C {lab_pin.sym} 260 -400 0 0 {name=l2 lab=VDD}
N -100 400 1100 400 {lab=VSS}
C {lab_pin.sym} -100 400 0 0 {name=l3 lab=VSS}
T {INPUT} -100 -460 0 0 0.25 0.25 {}
T {LATCH} 260 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -400 20 -150 {lab=VDDD}
N 20 -120 40 -120 {lab=VDDD}
N 40 -170 40 -120 {lab=VDDD}
N 20 -170 40 -170 {lab=VDDD}
N -60 -120 -20 -120 {lab=D}
N -60 -120 -60 0 {lab=D}
N -60 0 -60 120 {lab=D}
N -60 120 -20 120 {lab=D}
N -140 0 -60 0 {lab=D}
C {lab_pin.sym} -140 0 0 0 {name=l4 lab=D}
N 20 -90 20 0 {lab=DB}
N 20 0 20 90 {lab=DB}
N 20 0 140 0 {lab=DB}
C {lab_pin.sym} 140 0 0 1 {name=l5 lab=DB}
T {core-supply inverter,
drives one 6 um gate (M4)} 120 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 150 20 400 {lab=VSS}
N 20 120 40 120 {lab=VSS}
N 40 120 40 170 {lab=VSS}
N 20 170 40 170 {lab=VSS}
T {half of M1, as the NMOS
gives about twice the
current per micron} 120 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 200 0 0 {name=M3 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 200 0 0 {name=l6 lab=D}
N 340 200 360 200 {lab=VSS}
N 360 200 360 400 {lab=VSS}
N 260 -120 340 -120 {lab=QB}
C {lab_pin.sym} 260 -120 0 0 {name=l8 lab=QB}
N 340 -120 440 -120 {lab=QB}
N 340 -120 340 170 {lab=QB}
N 340 230 340 260 {lab=write_tail}
N 340 260 390 260 {lab=write_tail}
N 390 260 600 260 {lab=write_tail}
C {lab_wire.sym} 390 260 0 0 {name=l9 lab=write_tail}
T {thick oxide at core-supply gate
drive, as in lvlup. With M5 in
series it holds QB at 0.16 V
against a fully open M7 at ss,
-40 C, 1.08 V and 3.6 V.} 110 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 200 0 1 {name=M4 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 200 0 1 {name=l10 lab=DB}
N 840 200 860 200 {lab=VSS}
N 840 200 840 400 {lab=VSS}
N 760 -80 860 -80 {lab=Q}
N 860 -80 940 -80 {lab=Q}
C {lab_pin.sym} 940 -80 0 1 {name=l12 lab=Q}
N 860 -80 860 170 {lab=Q}
N 860 230 860 260 {lab=write_tail}
N 600 260 860 260 {lab=write_tail}
T {pairs with M3 to write Q,
equal to it so both levels
are written alike} 900 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 320 0 0 {name=M5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 320 0 0 {name=l13 lab=G}
N 600 260 600 290 {lab=write_tail}
N 600 350 600 400 {lab=VSS}
N 600 320 620 320 {lab=VSS}
N 620 320 620 370 {lab=VSS}
N 600 370 620 370 {lab=VSS}
T {open in phase 1 only. With a full VDD gate
drive it costs the write path about 30 mV} 480 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -200 0 0 {name=M6 l=0.7u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 760 -400 760 -230 {lab=VDD}
N 760 -200 780 -200 {lab=VDD}
N 780 -250 780 -200 {lab=VDD}
N 760 -250 780 -250 {lab=VDD}
N 760 -170 760 -80 {lab=Q}
N 760 -80 760 -30 {lab=Q}
N 700 -200 720 -200 {lab=QB}
N 700 -200 700 -120 {lab=QB}
N 700 -120 700 0 {lab=QB}
N 700 0 720 0 {lab=QB}
N 440 -120 700 -120 {lab=QB}
T {pairs with M7 on Q, equal
to it so the latch holds
either state alike} 800 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -200 0 1 {name=M7 l=0.7u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 440 -400 440 -230 {lab=VDD}
N 420 -200 440 -200 {lab=VDD}
N 420 -250 420 -200 {lab=VDD}
N 420 -250 440 -250 {lab=VDD}
N 440 -170 440 -120 {lab=QB}
N 440 -120 440 -30 {lab=QB}
N 480 -200 500 -200 {lab=Q}
N 500 -200 500 -80 {lab=Q}
N 500 -80 500 0 {lab=Q}
N 480 0 500 0 {lab=Q}
N 500 -80 760 -80 {lab=Q}
T {long and narrow, so it loses to the write path at
the worst point. As a chop latch each output drives
the switch gates of both choppers of its integrator,
four 4 um PMOS and four 2 um NMOS, about 63 fF by
the model's oxide and about 90 fF drawn with the
route in int1, while lvl checks only 30 fF. Its slow
rise makes the chopper paths overlap at a turn (the
note on the chopper overlap).} 90 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 0 0 0 {name=M8 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 760 30 760 400 {lab=VSS}
N 760 0 780 0 {lab=VSS}
N 780 0 780 50 {lab=VSS}
N 760 50 780 50 {lab=VSS}
T {M8 pairs with M9 on Q,
minimum as well} 510 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 0 0 1 {name=M9 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 440 30 440 400 {lab=VSS}
N 420 0 440 0 {lab=VSS}
N 420 0 420 50 {lab=VSS}
N 420 50 440 50 {lab=VSS}
T {M9 holds QB low in phase 2,
minimum device} 510 20 0 0 0.2 0.2 {}
