v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=D}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=G}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=GB}
C {opin.sym} -200 -240 0 0 {name=p6 lab=Q}
C {opin.sym} -200 -210 0 0 {name=p7 lab=QB}
T {input gate} 0 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=G}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=STORE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=D}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=M2 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=GB}
C {lab_pin.sym} 20 90 0 1 {name=l6 lab=D}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=STORE}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=VDD}
T {minimum gates, at 1 MHz only the leakage matters} 40 170 0 0 0.2 0.2 {}
T {store inverter} 300 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M3 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l9 lab=STORE}
C {lab_pin.sym} 320 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=QB}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 120 0 0 {name=M4 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 120 0 0 {name=l13 lab=STORE}
C {lab_pin.sym} 320 90 0 1 {name=l14 lab=QB}
C {lab_pin.sym} 320 150 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 120 0 1 {name=l16 lab=VSS}
T {output inverter} 600 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M5 l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 620 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=Q}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 120 0 0 {name=M6 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=l21 lab=QB}
C {lab_pin.sym} 620 90 0 1 {name=l22 lab=Q}
C {lab_pin.sym} 620 150 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 120 0 1 {name=l24 lab=VSS}
T {drives the switch drivers that follow} 640 170 0 0 0.2 0.2 {}
T {keeper} 900 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M7 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l25 lab=GB}
C {lab_pin.sym} 920 -30 0 1 {name=l26 lab=STORE}
C {lab_pin.sym} 920 30 0 1 {name=l27 lab=Q}
C {lab_pin.sym} 920 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 120 0 0 {name=M8 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 120 0 0 {name=l29 lab=G}
C {lab_pin.sym} 920 90 0 1 {name=l30 lab=Q}
C {lab_pin.sym} 920 150 0 1 {name=l31 lab=STORE}
C {lab_pin.sym} 920 120 0 1 {name=l32 lab=VDD}
