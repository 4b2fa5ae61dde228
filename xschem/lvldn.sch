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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=AB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {threshold near VDD/2} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=AB}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=VDDD}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=AB}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=Y}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VDDD}
T {thick oxide takes the VDD swing on the core supply} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M4 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=AB}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
