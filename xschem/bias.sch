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
T {START-UP} -60 -480 0 0 0.25 0.25 {}
T {CONSTANT-GM CORE} 460 -480 0 0 0.25 0.25 {}
T {SINKS} 1060 -480 0 0 0.25 0.25 {}
N -120 -400 1320 -400 {lab=VDD}
C {lab_pin.sym} -120 -400 0 0 {name=l1 lab=VDD}
N -120 400 1320 400 {lab=VSS}
C {lab_pin.sym} -120 400 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -260 0 0 {name=MP1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 760 -400 760 -290 {lab=VDD}
N 760 -260 780 -260 {lab=VDD}
N 780 -260 780 -310 {lab=VDD}
N 760 -310 780 -310 {lab=VDD}
N 760 -230 760 -160 {lab=NB}
N 760 -160 760 -130 {lab=NB}
T {long mirror, IB flat
once VDD is above 2 V} 860 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -260 0 1 {name=MP2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 -400 480 -290 {lab=VDD}
N 480 -260 460 -260 {lab=VDD}
N 460 -260 460 -310 {lab=VDD}
N 460 -310 480 -310 {lab=VDD}
N 520 -260 620 -260 {lab=PB}
N 620 -260 720 -260 {lab=PB}
N 620 -260 620 -200 {lab=PB}
N 480 -200 620 -200 {lab=PB}
N 480 -230 480 -200 {lab=PB}
N 480 -200 480 -130 {lab=PB}
C {lab_wire.sym} 580 -260 0 0 {name=l3 lab=PB}
T {diode of the PMOS mirror,
the size of MP1, so both
branches carry one current} 520 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -100 0 0 {name=MN1 l=4u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
N 720 -100 640 -100 {lab=NB}
N 640 -100 520 -100 {lab=NB}
N 640 -100 640 -160 {lab=NB}
N 640 -160 760 -160 {lab=NB}
N 760 -70 760 400 {lab=VSS}
N 760 -100 780 -100 {lab=VSS}
N 780 -100 780 -50 {lab=VSS}
N 760 -50 780 -50 {lab=VSS}
C {lab_wire.sym} 580 -100 0 0 {name=l4 lab=NB}
T {unit diode, two 4u/4u devices,
long for matching with the sinks} 860 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 1 {name=MN2 l=4u w=4u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
N 480 -100 420 -100 {lab=VSS}
C {lab_pin.sym} 420 -100 0 0 {name=l5 lab=VSS}
T {four times MN1, K = 4,
so gm of MN1 is 1/R1} 520 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 60 0 0 {name=R1 w=0.5u l=70u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 480 -70 480 30 {lab=RS}
C {lab_wire.sym} 480 0 0 1 {name=l6 lab=RS}
N 480 90 480 400 {lab=VSS}
T {sets gm of MN1 to 1/R,
and with it the current} 500 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -260 0 0 {name=MS1 l=30u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -400 20 -290 {lab=VDD}
N 20 -260 40 -260 {lab=VDD}
N 40 -260 40 -310 {lab=VDD}
N 20 -310 40 -310 {lab=VDD}
N -80 -260 -20 -260 {lab=VSS}
C {lab_pin.sym} -80 -260 0 0 {name=l7 lab=VSS}
N 20 -230 20 -60 {lab=ST}
N 20 -60 20 130 {lab=ST}
C {lab_wire.sym} 20 40 0 1 {name=l8 lab=ST}
T {weak pull-up, 30u long
for about 1 uA, which
MS3 overcomes} 100 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -60 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -60 180 -60 {lab=ST}
N 220 -60 280 -60 {lab=VSS}
C {lab_pin.sym} 280 -60 0 1 {name=l9 lab=VSS}
N 220 -90 220 -200 {lab=PB}
N 220 -200 340 -200 {lab=PB}
N 340 -200 480 -200 {lab=PB}
N 220 -30 220 0 {lab=NB}
C {lab_pin.sym} 220 0 0 1 {name=l10 lab=NB}
T {kicks both rails while ST
is high, PB down and NB up,
out of the zero-current state} 80 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MS3 l=4u w=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
N 20 190 20 400 {lab=VSS}
N 20 160 40 160 {lab=VSS}
N 40 160 40 210 {lab=VSS}
N 20 210 40 210 {lab=VSS}
N -80 160 -20 160 {lab=NB}
C {lab_pin.sym} -80 160 0 0 {name=l11 lab=NB}
T {pulls ST low once NB is up,
four wide units against
the weak MS1} 100 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 1 {name=MO1 l=4u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
N 980 230 980 400 {lab=VSS}
N 980 200 960 200 {lab=VSS}
N 960 200 960 250 {lab=VSS}
N 980 250 960 250 {lab=VSS}
N 980 170 980 120 {lab=IB1}
C {lab_pin.sym} 980 120 0 0 {name=l12 lab=IB1}
N 1020 200 1100 200 {lab=NB}
N 1100 200 1180 200 {lab=NB}
C {lab_wire.sym} 1060 200 0 0 {name=l13 lab=NB}
T {IB1 sink for ota1, 2.5 uA
at tt, the size of MN1} 860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MO2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1220 230 1220 400 {lab=VSS}
N 1220 200 1240 200 {lab=VSS}
N 1240 200 1240 250 {lab=VSS}
N 1220 250 1240 250 {lab=VSS}
N 1220 170 1220 120 {lab=IB2}
C {lab_pin.sym} 1220 120 0 1 {name=l14 lab=IB2}
T {IB2 sink for ota2, 1.25 uA
at tt, half of MN1} 1180 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 230 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
N 1100 260 1100 400 {lab=VSS}
T {NB wire load, an estimate
for schematic runs} 1110 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 340 -170 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
N 340 -140 340 400 {lab=VSS}
T {PB wire load, an estimate
for schematic runs} 260 -260 0 0 0.2 0.2 {}
