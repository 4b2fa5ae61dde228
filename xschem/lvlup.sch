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
T {INPUT, CORE SUPPLY} -80 -480 0 0 0.25 0.25 {}
T {CROSS-COUPLED SHIFTER} 480 -480 0 0 0.25 0.25 {}
T {OUTPUT BUFFERS} 1100 -480 0 0 0.25 0.25 {}
N -200 -400 1440 -400 {lab=VDD}
C {lab_pin.sym} -200 -400 0 0 {name=l1 lab=VDD}
N -200 -260 120 -260 {lab=VDDD}
C {lab_pin.sym} -200 -260 0 0 {name=l2 lab=VDDD}
N -200 400 1440 400 {lab=VSS}
C {lab_pin.sym} -200 400 0 0 {name=l3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -260 20 -130 {lab=VDDD}
N 20 -100 40 -100 {lab=VDDD}
N 40 -100 40 -150 {lab=VDDD}
N 20 -150 40 -150 {lab=VDDD}
N -20 -100 -60 -100 {lab=A}
N -60 -100 -60 0 {lab=A}
N -60 0 -60 100 {lab=A}
N -60 100 -20 100 {lab=A}
N -120 0 -60 0 {lab=A}
C {lab_pin.sym} -120 0 0 0 {name=l4 lab=A}
N 20 -70 20 0 {lab=AB}
N 20 0 20 70 {lab=AB}
N 20 0 120 0 {lab=AB}
C {lab_pin.sym} 120 0 0 1 {name=l5 lab=AB}
T {input inverter on the core
supply, drives one 6 um gate} 70 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 130 20 400 {lab=VSS}
N 20 100 40 100 {lab=VSS}
N 40 100 40 150 {lab=VSS}
N 20 150 40 150 {lab=VSS}
T {half of M1, as the NMOS
gives about twice the
current per micron} 70 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 100 0 0 {name=M3 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 130 480 400 {lab=VSS}
N 480 100 500 100 {lab=VSS}
N 500 100 500 150 {lab=VSS}
N 480 150 500 150 {lab=VSS}
N 380 100 440 100 {lab=A}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=A}
N 480 -40 480 70 {lab=X}
C {lab_wire.sym} 480 20 0 1 {name=l7 lab=X}
T {thick oxide takes VDD on its drain,
so no cascode. At 1.08 V of gate
drive (ss, -40 C) 6 um holds X at
0.22 V against a fully open M5
at 3.6 V} 220 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 100 0 1 {name=M4 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 720 130 720 400 {lab=VSS}
N 720 100 700 100 {lab=VSS}
N 700 100 700 150 {lab=VSS}
N 720 150 700 150 {lab=VSS}
N 760 100 820 100 {lab=AB}
C {lab_pin.sym} 820 100 0 1 {name=l8 lab=AB}
N 720 -20 720 70 {lab=XB}
C {lab_wire.sym} 720 20 0 0 {name=l9 lab=XB}
T {pairs with M3, the same
6 um, so XB is held low
as firmly as X} 780 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 1 {name=M5 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 -400 480 -130 {lab=VDD}
N 480 -100 460 -100 {lab=VDD}
N 460 -100 460 -150 {lab=VDD}
N 460 -150 480 -150 {lab=VDD}
N 480 -70 480 -40 {lab=X}
N 520 -100 580 -100 {lab=XB}
N 580 -100 580 -20 {lab=XB}
N 580 -20 720 -20 {lab=XB}
T {minimum device, loses
to M3 at the worst point
and still lifts X in 0.5 ns} 300 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=M6 l=0.45u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 -400 720 -130 {lab=VDD}
N 720 -100 740 -100 {lab=VDD}
N 740 -100 740 -150 {lab=VDD}
N 720 -150 740 -150 {lab=VDD}
N 720 -70 720 -20 {lab=XB}
N 680 -100 620 -100 {lab=X}
N 620 -100 620 -40 {lab=X}
N 620 -40 480 -40 {lab=X}
T {pairs with M5, minimum
too, so M4 wins against
it as M3 does against M5} 760 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=M7P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 -400 1020 -130 {lab=VDD}
N 1020 -100 1040 -100 {lab=VDD}
N 1040 -100 1040 -150 {lab=VDD}
N 1020 -150 1040 -150 {lab=VDD}
N 980 -100 940 -100 {lab=X}
N 940 -100 940 0 {lab=X}
N 940 0 940 100 {lab=X}
N 940 100 980 100 {lab=X}
N 900 0 940 0 {lab=X}
C {lab_pin.sym} 900 0 0 0 {name=l10 lab=X}
N 1020 -70 1020 0 {lab=Y}
N 1020 0 1020 70 {lab=Y}
N 1020 0 1080 0 {lab=Y}
C {lab_pin.sym} 1080 0 0 1 {name=l11 lab=Y}
T {output buffer, drives the
clock generator's inputs
(about 40 fF) in 0.4 ns} 1060 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=M7N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 130 1020 400 {lab=VSS}
N 1020 100 1040 100 {lab=VSS}
N 1040 100 1040 150 {lab=VSS}
N 1020 150 1040 150 {lab=VSS}
T {half of M7P, as the NMOS
gives about twice the
current per micron} 1060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=M8P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1320 -400 1320 -130 {lab=VDD}
N 1320 -100 1340 -100 {lab=VDD}
N 1340 -100 1340 -150 {lab=VDD}
N 1320 -150 1340 -150 {lab=VDD}
N 1280 -100 1240 -100 {lab=XB}
N 1240 -100 1240 0 {lab=XB}
N 1240 0 1240 100 {lab=XB}
N 1240 100 1280 100 {lab=XB}
N 1200 0 1240 0 {lab=XB}
C {lab_pin.sym} 1200 0 0 0 {name=l12 lab=XB}
N 1320 -70 1320 0 {lab=YB}
N 1320 0 1320 70 {lab=YB}
N 1320 0 1380 0 {lab=YB}
C {lab_pin.sym} 1380 0 0 1 {name=l13 lab=YB}
T {pairs with M7P, the same
size, so X and XB see
equal loads} 1360 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=M8N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1320 130 1320 400 {lab=VSS}
N 1320 100 1340 100 {lab=VSS}
N 1340 100 1340 150 {lab=VSS}
N 1320 150 1340 150 {lab=VSS}
T {pairs with M7N, half
of M8P} 1360 180 0 0 0.2 0.2 {}
