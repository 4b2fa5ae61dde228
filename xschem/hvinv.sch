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
N 40 -200 440 -200 {lab=VDD}
C {lab_pin.sym} 40 -200 0 0 {name=l1 lab=VDD}
N 40 200 440 200 {lab=VSS}
C {lab_pin.sym} 40 200 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -80 0 0 {name=M1 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 -200 220 -110 {lab=VDD}
N 220 -80 240 -80 {lab=VDD}
N 240 -80 240 -130 {lab=VDD}
N 220 -130 240 -130 {lab=VDD}
N 180 -80 140 -80 {lab=A}
N 140 -80 140 0 {lab=A}
N 140 0 140 80 {lab=A}
N 140 80 180 80 {lab=A}
N 80 0 140 0 {lab=A}
C {lab_pin.sym} 80 0 0 0 {name=l3 lab=A}
N 220 -50 220 0 {lab=Y}
N 220 0 220 50 {lab=Y}
N 220 0 340 0 {lab=Y}
C {lab_pin.sym} 340 0 0 1 {name=l4 lab=Y}
T {1.2 um, drives the switch gates
of one reference or clock line,
at most the CK inputs of four
bootstrapped switches} 290 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 80 0 0 {name=M2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 110 220 200 {lab=VSS}
N 220 80 240 80 {lab=VSS}
N 240 80 240 130 {lab=VSS}
N 220 130 240 130 {lab=VSS}
T {half of M1, as the NMOS
gives about twice the
current per micron} 290 130 0 0 0.2 0.2 {}
