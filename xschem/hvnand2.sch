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
N -200 -300 400 -300 {lab=VDD}
C {lab_pin.sym} -200 -300 0 0 {name=l1 lab=VDD}
N -200 300 400 300 {lab=VSS}
C {lab_pin.sym} -200 300 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=MPA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -300 20 -180 {lab=VDD}
N 20 -150 40 -150 {lab=VDD}
N 40 -150 40 -200 {lab=VDD}
N 20 -200 40 -200 {lab=VDD}
N -20 -150 -80 -150 {lab=A}
N -80 -150 -80 -40 {lab=A}
N -80 -40 -80 40 {lab=A}
N -80 40 -20 40 {lab=A}
N -140 -40 -80 -40 {lab=A}
C {lab_pin.sym} -140 -40 0 0 {name=l3 lab=A}
N 20 -120 20 -60 {lab=Y}
N 20 -60 20 10 {lab=Y}
N 20 -60 220 -60 {lab=Y}
T {2 um, as Y drives the PMOS
gates of four reference gates} -190 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -150 0 0 {name=MPB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 -300 220 -180 {lab=VDD}
N 220 -150 240 -150 {lab=VDD}
N 240 -150 240 -200 {lab=VDD}
N 220 -200 240 -200 {lab=VDD}
N 140 -150 180 -150 {lab=B}
C {lab_pin.sym} 140 -150 0 0 {name=l4 lab=B}
N 220 -120 220 -60 {lab=Y}
N 220 -60 320 -60 {lab=Y}
C {lab_pin.sym} 320 -60 0 1 {name=l5 lab=Y}
T {pairs with MPA, the same
2 um, so Y rises as fast
from either input} 280 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=MNA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 40 40 40 {lab=VSS}
N 40 40 40 160 {lab=VSS}
N 20 70 20 130 {lab=m_mid}
C {lab_wire.sym} 20 100 0 0 {name=l6 lab=m_mid}
T {two in series, each as wide
as a PMOS, so Y falls about
as fast as it rises} 100 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 190 20 300 {lab=VSS}
N 20 160 40 160 {lab=VSS}
N 40 160 40 210 {lab=VSS}
N 20 210 40 210 {lab=VSS}
N -60 160 -20 160 {lab=B}
C {lab_pin.sym} -60 160 0 0 {name=l7 lab=B}
T {lower half of the series
pair, the size of MNA} 100 150 0 0 0.2 0.2 {}
