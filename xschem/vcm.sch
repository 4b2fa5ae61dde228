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
T {DIVIDER} -40 -280 0 0 0.25 0.25 {}
T {RESERVOIR} 920 -280 0 0 0.25 0.25 {}
N -100 -200 100 -200 {lab=VREFP}
C {lab_pin.sym} -100 -200 0 0 {name=l1 lab=VREFP}
N 640 300 1300 300 {lab=VSS}
C {lab_pin.sym} 640 300 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=0.5e-6 l=96e-6 model=rppd body=VREFP spiceprefix=X b=0 m=1}
N 0 -200 0 -130 {lab=VREFP}
N 0 -70 0 0 {lab=VCM}
T {50 kohm, 15 uA from the
reference, in an nwell
on VREFP like R2} -240 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R2 w=0.5e-6 l=96e-6 model=rppd body=VREFP spiceprefix=X b=0 m=1}
N 0 0 0 70 {lab=VCM}
N 0 130 0 200 {lab=VREFN}
C {lab_pin.sym} 0 200 0 0 {name=l3 lab=VREFN}
T {equal to R1, so VCM is
the reference midpoint} -240 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 60 0 0 {name=C1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
N 0 0 800 0 {lab=VCM}
N 800 0 800 30 {lab=VCM}
N 800 90 800 300 {lab=VSS}
T {5 pF, with C2 the 10 pF
that absorbs the charge of
the bottom-plate and CMFB
switches each phase} 720 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 60 0 0 {name=C2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
N 800 0 1200 0 {lab=VCM}
N 1200 0 1200 30 {lab=VCM}
N 1200 0 1280 0 {lab=VCM}
C {lab_pin.sym} 1280 0 0 1 {name=l4 lab=VCM}
N 1200 90 1200 300 {lab=VSS}
T {pairs with C1, the same
58 um square for the other
half of the 10 pF} 1120 -120 0 0 0.2 0.2 {}
