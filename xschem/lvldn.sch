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
T {INPUT, VDD} -60 -380 0 0 0.25 0.25 {}
T {OUTPUT, CORE SUPPLY} 340 -380 0 0 0.25 0.25 {}
N -200 -300 200 -300 {lab=VDD}
C {lab_pin.sym} -200 -300 0 0 {name=l1 lab=VDD}
N 300 -300 700 -300 {lab=VDDD}
C {lab_pin.sym} 300 -300 0 0 {name=l2 lab=VDDD}
N -200 300 700 300 {lab=VSS}
C {lab_pin.sym} -200 300 0 0 {name=l3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -300 20 -130 {lab=VDD}
N 20 -100 40 -100 {lab=VDD}
N 40 -100 40 -150 {lab=VDD}
N 20 -150 40 -150 {lab=VDD}
N -20 -100 -60 -100 {lab=A}
N -60 -100 -60 0 {lab=A}
N -60 0 -60 100 {lab=A}
N -60 100 -20 100 {lab=A}
N -120 0 -60 0 {lab=A}
C {lab_pin.sym} -120 0 0 0 {name=l4 lab=A}
N 20 -70 20 0 {lab=AB}
N 20 0 20 70 {lab=AB}
N 20 0 340 0 {lab=AB}
C {lab_wire.sym} 200 0 0 0 {name=l5 lab=AB}
T {twice the width of M2,
for a threshold near
VDD/2} 80 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 130 20 300 {lab=VSS}
N 20 100 40 100 {lab=VSS}
N 40 100 40 150 {lab=VSS}
N 20 150 40 150 {lab=VSS}
T {half of M1, so the
threshold stays near
VDD/2} 80 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 -300 420 -130 {lab=VDDD}
N 420 -100 440 -100 {lab=VDDD}
N 440 -100 440 -150 {lab=VDDD}
N 420 -150 440 -150 {lab=VDDD}
N 380 -100 340 -100 {lab=AB}
N 340 -100 340 0 {lab=AB}
N 340 0 340 100 {lab=AB}
N 340 100 380 100 {lab=AB}
N 420 -70 420 0 {lab=Y}
N 420 0 420 70 {lab=Y}
N 420 0 520 0 {lab=Y}
C {lab_pin.sym} 520 0 0 1 {name=l6 lab=Y}
T {thick oxide, as AB swings
to VDD on its gate. 2 um, as
it has only the 1.2 V of
VDDD as gate drive} 480 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M4 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 130 420 300 {lab=VSS}
N 420 100 440 100 {lab=VSS}
N 440 100 440 150 {lab=VSS}
N 420 150 440 150 {lab=VSS}
T {the full VDD drives its
gate, so 0.6 um is enough
against M3} 480 170 0 0 0.2 0.2 {}
