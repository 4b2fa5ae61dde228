v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -480 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -480 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -480 -240 0 0 {name=p3 lab=IN}
C {iopin.sym} -480 -210 0 0 {name=p4 lab=OUT}
C {ipin.sym} -480 -180 0 0 {name=p5 lab=CK}
C {ipin.sym} -480 -150 0 0 {name=p6 lab=CKB}
T {Each device sees at most VDD across gate and channel.
The gate reaches IN + VDD while on.} -480 -460 0 0 0.25 0.25 {}
N -160 -400 1400 -400 {lab=VDD}
C {lab_pin.sym} -160 -400 0 0 {name=l1 lab=VDD}
N -160 400 1400 400 {lab=VSS}
C {lab_pin.sym} -160 400 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 220 3 1 {name=MS l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1290 240 1380 240 {lab=OUT}
C {lab_pin.sym} 1380 240 0 1 {name=l3 lab=OUT}
N 1260 240 1260 400 {lab=VSS}
N 1260 -70 1260 200 {lab=GATE}
T {main switch, 8u in two fingers
for under 500 ohm at ss_cold
from 1.05 to 1.95 V} 1300 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 20 -140 0 0 {name=CB model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
T {0.4 pF, ten times the
gate node, so the boost
is about 0.9 VDD} 130 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -110 20 90 {lab=BOTTOM}
N 20 150 20 400 {lab=VSS}
N 20 120 40 120 {lab=VSS}
N 40 120 40 170 {lab=VSS}
N 20 170 40 170 {lab=VSS}
N -60 120 -20 120 {lab=CKB}
C {lab_pin.sym} -60 120 0 0 {name=l4 lab=CKB}
T {discharges the bottom plate
in the off phase, 1u as only
CB loads it} 110 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -300 0 1 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -400 20 -330 {lab=VDD}
N 20 -270 20 -170 {lab=BOOT}
N 20 -300 0 -300 {lab=BOOT}
N 0 -300 0 -250 {lab=BOOT}
N 0 -250 20 -250 {lab=BOOT}
N 60 -300 120 -300 {lab=GATE}
N 120 -300 120 -70 {lab=GATE}
T {recharges CB to VDD in the off phase,
its well on BOOT so that its junctions
stay reverse biased when boosted} 140 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 90 0 1 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 90 960 90 {lab=VSS}
C {lab_pin.sym} 960 90 0 0 {name=l5 lab=VSS}
N 1020 120 1020 240 {lab=IN}
N 960 240 1230 240 {lab=IN}
C {lab_pin.sym} 960 240 0 0 {name=l6 lab=IN}
N 1060 90 1260 90 {lab=GATE}
T {puts the bottom plate on IN,
a quarter of MS as it only
carries the charge of CB} 1080 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -130 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 -220 720 -160 {lab=BOOT}
N 720 -130 740 -130 {lab=BOOT}
N 740 -130 740 -180 {lab=BOOT}
N 720 -180 740 -180 {lab=BOOT}
N 720 -100 720 -30 {lab=GATE}
T {passes BOOT to the gate,
as wide as M2 and M3} 780 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 0 680 0 {lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l7 lab=VDD}
N 720 0 780 0 {lab=VSS}
C {lab_pin.sym} 780 0 0 1 {name=l8 lab=VSS}
N 720 30 720 130 {lab=STACK}
C {lab_wire.sym} 720 100 0 0 {name=l9 lab=STACK}
T {keeps M6 below VDD while
the gate is boosted, sized
with M6 for the turn-off} 840 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 160 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 720 190 720 400 {lab=VSS}
N 720 160 740 160 {lab=VSS}
N 740 160 740 210 {lab=VSS}
N 720 210 740 210 {lab=VSS}
N 620 160 680 160 {lab=CKB}
C {lab_pin.sym} 620 160 0 0 {name=l10 lab=CKB}
T {turns the switch off
within a few ns} 800 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 0 280 0 {lab=CK}
C {lab_pin.sym} 220 0 0 0 {name=l11 lab=CK}
N 320 0 380 0 {lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l12 lab=VSS}
N 320 30 320 60 {lab=BOTTOM}
N 320 -100 320 -30 {lab=X}
N 320 -90 560 -90 {lab=X}
N 560 -90 560 -130 {lab=X}
N 560 -130 680 -130 {lab=X}
C {lab_wire.sym} 440 -90 0 0 {name=l13 lab=X}
T {pulls X to the
bottom plate, so M4
sees at most VDD} 430 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -130 0 0 {name=M8 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 320 -220 320 -160 {lab=BOOT}
N 320 -130 340 -130 {lab=BOOT}
N 340 -130 340 -180 {lab=BOOT}
N 320 -180 340 -180 {lab=BOOT}
N 120 -130 280 -130 {lab=GATE}
T {long and narrow, so M7
wins at turn-on} 380 -190 0 0 0.2 0.2 {}
N 20 -220 720 -220 {lab=BOOT}
C {lab_wire.sym} 220 -220 0 0 {name=l14 lab=BOOT}
N 20 60 1020 60 {lab=BOTTOM}
C {lab_wire.sym} 860 60 0 0 {name=l15 lab=BOTTOM}
N 120 -70 720 -70 {lab=GATE}
N 720 -70 1260 -70 {lab=GATE}
C {lab_wire.sym} 1000 -70 0 0 {name=l16 lab=GATE}
