v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VREFP}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VREFN}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VCM}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=96e-6 model=rppd body=VREFP spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VREFP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VCM}
T {50 kohm each, 15 uA from the reference; both sit in an nwell on VREFP} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2 w=0.5e-6 l=96e-6 model=rppd body=VREFP spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=VCM}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=VREFN}
T {equal to R1, so VCM is the reference midpoint} 30 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=VCM}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l7 lab=VCM}
C {lab_pin.sym} 500 30 0 0 {name=l8 lab=VSS}
T {10 pF, absorbs the charge of the bottom-plate and CMFB switches each phase} 320 -60 0 0 0.2 0.2 {}
