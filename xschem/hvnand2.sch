v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=A}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=B}
C {opin.sym} -400 -280 0 0 {name=p5 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {drives the pmos gates of four reference gates} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=MPB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=B}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MNA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=Y}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=m_mid}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=m_mid}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=B}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
