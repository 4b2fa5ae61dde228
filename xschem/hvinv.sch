v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=A}
C {opin.sym} -120 -140 0 0 {name=p4 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=M1 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -90 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=Y}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=M2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=Y}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 1 {name=l8 lab=VSS}
