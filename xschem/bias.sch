v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -340 0 0 {name=p3 lab=IB1}
C {opin.sym} -400 -310 0 0 {name=p4 lab=IB2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=NB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {long mirror, IB flat once VDD is above 2 V} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=PB}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN1 l=4u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=NB}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
T {unit diode} 380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN2 l=4u w=4u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=PB}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=RS}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
T {K = 4} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=0.5u l=70u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l17 lab=RS}
C {lab_pin.sym} 800 30 0 1 {name=l18 lab=VSS}
T {sets gm of MN1 to about 1/R} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MS1 l=30u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 1020 30 0 1 {name=l21 lab=ST}
C {lab_pin.sym} 1020 0 0 1 {name=l22 lab=VDD}
T {weak pull-up, about 1 uA} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l23 lab=PB}
C {lab_pin.sym} -20 220 0 0 {name=l24 lab=ST}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=NB}
C {lab_pin.sym} 20 220 0 1 {name=l26 lab=VSS}
T {kicks both rails when ST is high} -20 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 220 0 0 {name=MS3 l=4u w=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l27 lab=ST}
C {lab_pin.sym} 180 220 0 0 {name=l28 lab=NB}
C {lab_pin.sym} 220 250 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 220 220 0 1 {name=l30 lab=VSS}
T {pulls ST low once alive} 180 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 220 0 0 {name=MO1 l=4u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l31 lab=IB1}
C {lab_pin.sym} 380 220 0 0 {name=l32 lab=NB}
C {lab_pin.sym} 420 250 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 420 220 0 1 {name=l34 lab=VSS}
T {IB1 sink for ota1, 2.5 uA at tt} 380 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 220 0 0 {name=MO2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l35 lab=IB2}
C {lab_pin.sym} 580 220 0 0 {name=l36 lab=NB}
C {lab_pin.sym} 620 250 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 620 220 0 1 {name=l38 lab=VSS}
T {IB2 sink for ota2, 1.25 uA at tt} 580 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 220 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l39 lab=NB}
C {lab_pin.sym} 800 250 0 1 {name=l40 lab=VSS}
T {wiring} 780 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 220 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 190 0 1 {name=l41 lab=PB}
C {lab_pin.sym} 1000 250 0 1 {name=l42 lab=VSS}
