v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=IN}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=OUT}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=CK}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=CKB}
T {Each device sees at most VDD across gate and channel. The gate reaches IN + VDD while on.} -400 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MS l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=GATE}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {main switch, under 500 ohm at ss_cold from 1.05 to 1.95 V} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CB model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=BOOT}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=BOTTOM}
T {0.4 pF, ten times the gate node, so the boost is about 0.9 VDD} 320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=CKB}
C {lab_pin.sym} 620 -30 0 1 {name=l8 lab=BOTTOM}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l10 lab=VSS}
T {discharges the bottom plate in the off phase} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l11 lab=GATE}
C {lab_pin.sym} 920 -30 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=BOOT}
C {lab_pin.sym} 920 0 0 1 {name=l14 lab=BOOT}
T {charges CB to VDD; its well follows BOOT} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=GATE}
C {lab_pin.sym} 1220 -30 0 1 {name=l16 lab=BOTTOM}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=IN}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=VSS}
T {puts the bottom plate on IN} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=X}
C {lab_pin.sym} 20 270 0 1 {name=l20 lab=BOOT}
C {lab_pin.sym} 20 330 0 1 {name=l21 lab=GATE}
C {lab_pin.sym} 20 300 0 1 {name=l22 lab=BOOT}
T {passes BOOT to the gate} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 320 270 0 1 {name=l24 lab=GATE}
C {lab_pin.sym} 320 330 0 1 {name=l25 lab=STACK}
C {lab_pin.sym} 320 300 0 1 {name=l26 lab=VSS}
T {keeps M6 below VDD while the gate is boosted} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l27 lab=CKB}
C {lab_pin.sym} 620 270 0 1 {name=l28 lab=STACK}
C {lab_pin.sym} 620 330 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l30 lab=VSS}
T {turns the switch off within a few ns} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l31 lab=CK}
C {lab_pin.sym} 920 270 0 1 {name=l32 lab=X}
C {lab_pin.sym} 920 330 0 1 {name=l33 lab=BOTTOM}
C {lab_pin.sym} 920 300 0 1 {name=l34 lab=VSS}
T {pulls X to the bottom plate, so M4 never sees more than VDD} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=M8 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l35 lab=GATE}
C {lab_pin.sym} 1220 270 0 1 {name=l36 lab=BOOT}
C {lab_pin.sym} 1220 330 0 1 {name=l37 lab=X}
C {lab_pin.sym} 1220 300 0 1 {name=l38 lab=BOOT}
T {weak, so M7 wins at turn-on} 1240 240 0 0 0.2 0.2 {}
