v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -480 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -480 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -480 -340 0 0 {name=p3 lab=CK}
C {opin.sym} -480 -310 0 0 {name=p4 lab=P1}
C {opin.sym} -480 -280 0 0 {name=p5 lab=P1B}
C {opin.sym} -480 -250 0 0 {name=p6 lab=P1D}
C {opin.sym} -480 -220 0 0 {name=p7 lab=P1DB}
C {opin.sym} -480 -190 0 0 {name=p8 lab=P2}
C {opin.sym} -480 -160 0 0 {name=p9 lab=P2B}
C {opin.sym} -480 -130 0 0 {name=p10 lab=P2D}
C {opin.sym} -480 -100 0 0 {name=p11 lab=P2DB}
C {opin.sym} -480 -70 0 0 {name=p12 lab=STB}
N -160 -180 4360 -180 {lab=VDD}
C {lab_pin.sym} -160 -180 0 0 {name=l1 lab=VDD}
N -160 180 4360 180 {lab=VSS}
C {lab_pin.sym} -160 180 0 0 {name=l2 lab=VSS}
N -160 420 4360 420 {lab=VDD}
C {lab_pin.sym} -160 420 0 0 {name=l3 lab=VDD}
N -160 780 4360 780 {lab=VSS}
C {lab_pin.sym} -160 780 0 0 {name=l4 lab=VSS}
T {STROBE} -40 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -90 0 0 {name=MSP l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -180 20 -120 {lab=VDD}
N 20 -90 40 -90 {lab=VDD}
N 40 -90 40 -140 {lab=VDD}
N 20 -140 40 -140 {lab=VDD}
T {rises at the falling clock edge,
about 50 fF of comparator gates
in 0.3 ns} 90 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 90 0 0 {name=MSN l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 120 20 180 {lab=VSS}
N 20 90 40 90 {lab=VSS}
N 40 90 40 140 {lab=VSS}
N 20 140 40 140 {lab=VSS}
T {2.5 times narrower than MSP
for equal edges} 90 75 0 0 0.2 0.2 {}
N -20 -90 -20 90 {lab=CK}
N -80 0 -20 0 {lab=CK}
C {lab_pin.sym} -80 0 0 0 {name=l5 lab=CK}
N 20 -60 20 60 {lab=STB}
N 20 0 120 0 {lab=STB}
C {lab_pin.sym} 120 0 0 1 {name=l6 lab=STB}
T {PHASE 1 REQUEST} 340 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -90 0 0 {name=MQ1PA l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 440 -180 440 -120 {lab=VDD}
N 440 -90 460 -90 {lab=VDD}
N 460 -90 460 -140 {lab=VDD}
N 440 -140 460 -140 {lab=VDD}
T {low while CK and P2DB are high,
drives one gap stage of about 30 fF} 500 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -90 0 0 {name=MQ1PB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 740 -180 740 -120 {lab=VDD}
N 740 -90 760 -90 {lab=VDD}
N 760 -90 760 -140 {lab=VDD}
N 740 -140 760 -140 {lab=VDD}
N 740 -60 740 -30 {lab=REQ1B}
N 440 -30 740 -30 {lab=REQ1B}
N 640 -90 700 -90 {lab=P2DB}
C {lab_pin.sym} 640 -90 0 0 {name=l7 lab=P2DB}
T {P2DB input, the same width
as MQ1PA for the same pull-up} 800 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 30 0 0 {name=MQ1NA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 440 -60 440 0 {lab=REQ1B}
N 440 30 500 30 {lab=VSS}
C {lab_pin.sym} 500 30 0 1 {name=l8 lab=VSS}
T {two in series, so as wide
as the PMOS} 560 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 130 0 0 {name=MQ1NB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 480 0 0 {name=MQ2PA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 570 0 0 {name=MQ2PB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 690 0 0 {name=MQ2NA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 690 0 0 {name=MQ2NB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 440 60 440 100 {lab=req1_mid}
C {lab_wire.sym} 440 80 0 1 {name=l9 lab=req1_mid}
N 440 160 440 180 {lab=VSS}
N 440 130 460 130 {lab=VSS}
N 460 130 460 170 {lab=VSS}
N 440 170 460 170 {lab=VSS}
N 340 130 400 130 {lab=P2DB}
C {lab_pin.sym} 340 130 0 0 {name=l10 lab=P2DB}
T {lower half of the series pair,
the same width as MQ1NA} 540 110 0 0 0.2 0.2 {}
N 400 -90 400 30 {lab=CK}
N 340 -30 400 -30 {lab=CK}
C {lab_pin.sym} 340 -30 0 0 {name=l11 lab=CK}
N 440 0 1120 0 {lab=REQ1B}
C {lab_wire.sym} 960 0 0 0 {name=l12 lab=REQ1B}
T {PHASE 1 GAP AND STROBE LEAD} 1080 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -90 0 0 {name=MG1AP l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1160 -180 1160 -120 {lab=VDD}
N 1160 -90 1180 -90 {lab=VDD}
N 1180 -90 1180 -140 {lab=VDD}
N 1160 -140 1180 -140 {lab=VDD}
T {4u channels loaded by the next gate
give about 2.5 ns a stage with edges
of 2 to 5 ns. Three stages keep every
gap above 6.9 ns at every corner
without a capacitor.} 1230 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 90 0 0 {name=MG1AN l=4u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1160 120 1160 180 {lab=VSS}
N 1160 90 1180 90 {lab=VSS}
N 1180 90 1180 140 {lab=VSS}
N 1160 140 1180 140 {lab=VSS}
T {4u long like MG1AP,
at the narrowest width} 1230 75 0 0 0.2 0.2 {}
N 1120 -90 1120 90 {lab=REQ1B}
N 1160 -60 1160 60 {lab=GAP1A}
N 1160 0 1480 0 {lab=GAP1A}
C {lab_wire.sym} 1320 0 0 0 {name=l13 lab=GAP1A}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -90 0 0 {name=MG1BP l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 -180 1520 -120 {lab=VDD}
N 1520 -90 1540 -90 {lab=VDD}
N 1540 -90 1540 -140 {lab=VDD}
N 1520 -140 1540 -140 {lab=VDD}
T {second gap stage, the same
4u channels as the first} 1590 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 90 0 0 {name=MG1BN l=4u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1520 120 1520 180 {lab=VSS}
N 1520 90 1540 90 {lab=VSS}
N 1540 90 1540 140 {lab=VSS}
N 1520 140 1540 140 {lab=VSS}
T {4u long and narrowest,
like MG1AN} 1590 75 0 0 0.2 0.2 {}
N 1480 -90 1480 90 {lab=GAP1A}
N 1520 -60 1520 60 {lab=GAP1B}
N 1520 0 1840 0 {lab=GAP1B}
C {lab_wire.sym} 1680 0 0 0 {name=l14 lab=GAP1B}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -90 0 0 {name=MG1CP l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1880 -180 1880 -120 {lab=VDD}
N 1880 -90 1900 -90 {lab=VDD}
N 1900 -90 1900 -140 {lab=VDD}
N 1880 -140 1900 -140 {lab=VDD}
T {third gap stage with the same
channels, its light load sharpens
the edge to about 2 ns} 1950 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 90 0 0 {name=MG1CN l=4u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1880 120 1880 180 {lab=VSS}
N 1880 90 1900 90 {lab=VSS}
N 1900 90 1900 140 {lab=VSS}
N 1880 140 1900 140 {lab=VSS}
T {4u long and narrowest,
like MG1AN} 1950 75 0 0 0.2 0.2 {}
N 1840 -90 1840 90 {lab=GAP1B}
N 1880 -60 1880 60 {lab=GAP1C}
N 1880 0 2200 0 {lab=GAP1C}
C {lab_wire.sym} 2040 0 0 0 {name=l15 lab=GAP1C}
T {PHASE 1 DRIVERS} 2180 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 -90 0 0 {name=MF1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2240 -180 2240 -120 {lab=VDD}
N 2240 -90 2260 -90 {lab=VDD}
N 2260 -90 2260 -140 {lab=VDD}
N 2240 -140 2260 -140 {lab=VDD}
T {squares the gap edge, one driver
gate (45 fF) in 0.6 ns} 2310 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 90 0 0 {name=MF1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2240 120 2240 180 {lab=VSS}
N 2240 90 2260 90 {lab=VSS}
N 2260 90 2260 140 {lab=VSS}
N 2240 140 2260 140 {lab=VSS}
T {half the PMOS width} 2310 75 0 0 0.2 0.2 {}
N 2200 -90 2200 90 {lab=GAP1C}
N 2240 -60 2240 60 {lab=PRE1}
N 2240 0 2560 0 {lab=PRE1}
C {lab_wire.sym} 2400 0 0 0 {name=l16 lab=PRE1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 -90 0 0 {name=MP1P l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2600 -180 2600 -120 {lab=VDD}
N 2600 -90 2620 -90 {lab=VDD}
N 2620 -90 2620 -140 {lab=VDD}
N 2600 -140 2620 -140 {lab=VDD}
T {0.5 pF of switch gates
in under 1 ns} 2670 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 90 0 0 {name=MP1N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2600 120 2600 180 {lab=VSS}
N 2600 90 2620 90 {lab=VSS}
N 2620 90 2620 140 {lab=VSS}
N 2600 140 2620 140 {lab=VSS}
T {2.5 times narrower than MP1P
for equal edges} 2670 75 0 0 0.2 0.2 {}
N 2560 -90 2560 90 {lab=PRE1}
N 2600 -60 2600 60 {lab=P1}
N 2600 0 2920 0 {lab=P1}
C {lab_wire.sym} 2760 0 0 0 {name=l17 lab=P1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 -90 0 0 {name=MP1BP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2960 -180 2960 -120 {lab=VDD}
N 2960 -90 2980 -90 {lab=VDD}
N 2980 -90 2980 -140 {lab=VDD}
N 2960 -140 2980 -140 {lab=VDD}
T {sized like MP1P.
Driven from P1, so the PMOS halves
of the phase 1 gates open after
the bottom-plate switches.} 3030 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 90 0 0 {name=MP1BN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2960 120 2960 180 {lab=VSS}
N 2960 90 2980 90 {lab=VSS}
N 2980 90 2980 140 {lab=VSS}
N 2960 140 2980 140 {lab=VSS}
T {2.5 times narrower than
MP1BP, like MP1N} 3030 75 0 0 0.2 0.2 {}
N 2920 -90 2920 90 {lab=P1}
N 2960 -60 2960 60 {lab=P1B}
N 2960 0 3060 0 {lab=P1B}
C {lab_pin.sym} 3060 0 0 1 {name=l18 lab=P1B}
T {DELAYED PHASE 1} 3260 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -90 0 0 {name=MD1P l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3320 -180 3320 -120 {lab=VDD}
N 3320 -90 3340 -90 {lab=VDD}
N 3340 -90 3340 -140 {lab=VDD}
N 3320 -140 3340 -140 {lab=VDD}
T {2u channels into the driver gates
put P1D about 2 ns after P1} 3390 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 90 0 0 {name=MD1N l=2u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3320 120 3320 180 {lab=VSS}
N 3320 90 3340 90 {lab=VSS}
N 3340 90 3340 140 {lab=VSS}
N 3320 140 3340 140 {lab=VSS}
T {2u long like MD1P,
at the narrowest width} 3390 75 0 0 0.2 0.2 {}
N 3200 0 3280 0 {lab=P1}
C {lab_pin.sym} 3200 0 0 0 {name=l19 lab=P1}
N 3280 -90 3280 90 {lab=P1}
N 3320 -60 3320 60 {lab=DLY1}
N 3320 0 3640 0 {lab=DLY1}
C {lab_wire.sym} 3480 0 0 0 {name=l20 lab=DLY1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3660 -90 0 0 {name=MP1DP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3680 -180 3680 -120 {lab=VDD}
N 3680 -90 3700 -90 {lab=VDD}
N 3700 -90 3700 -140 {lab=VDD}
N 3680 -140 3700 -140 {lab=VDD}
T {drives the delayed phase 1
switch gates, sized like MP1P} 3750 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3660 90 0 0 {name=MP1DN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3680 120 3680 180 {lab=VSS}
N 3680 90 3700 90 {lab=VSS}
N 3700 90 3700 140 {lab=VSS}
N 3680 140 3700 140 {lab=VSS}
T {2.5 times narrower,
like MP1N} 3750 75 0 0 0.2 0.2 {}
N 3640 -90 3640 90 {lab=DLY1}
N 3680 -60 3680 60 {lab=P1D}
N 3680 0 4000 0 {lab=P1D}
C {lab_wire.sym} 3840 0 0 0 {name=l21 lab=P1D}
C {sg13g2_pr/sg13_hv_pmos.sym} 4020 -90 0 0 {name=MP1DBP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4040 -180 4040 -120 {lab=VDD}
N 4040 -90 4060 -90 {lab=VDD}
N 4060 -90 4060 -140 {lab=VDD}
N 4040 -140 4060 -140 {lab=VDD}
T {complement of P1D,
sized like MP1P} 4110 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4020 90 0 0 {name=MP1DBN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4040 120 4040 180 {lab=VSS}
N 4040 90 4060 90 {lab=VSS}
N 4060 90 4060 140 {lab=VSS}
N 4040 140 4060 140 {lab=VSS}
T {2.5 times narrower,
like MP1N} 4110 75 0 0 0.2 0.2 {}
N 4000 -90 4000 90 {lab=P1D}
N 4040 -60 4040 60 {lab=P1DB}
N 4040 0 4140 0 {lab=P1DB}
C {lab_pin.sym} 4140 0 0 1 {name=l22 lab=P1DB}
T {PHASE 2 REQUEST} 340 340 0 0 0.25 0.25 {}
N 440 420 440 450 {lab=VDD}
N 440 480 460 480 {lab=VDD}
N 460 480 460 430 {lab=VDD}
N 440 430 460 430 {lab=VDD}
N 340 480 400 480 {lab=CK}
C {lab_pin.sym} 340 480 0 0 {name=l23 lab=CK}
T {high while CK and P1D are low, two
in series at twice the NAND width} 500 430 0 0 0.2 0.2 {}
N 440 510 440 540 {lab=req2_mid}
C {lab_wire.sym} 440 530 0 0 {name=l24 lab=req2_mid}
N 440 570 500 570 {lab=VDD}
C {lab_pin.sym} 500 570 0 1 {name=l25 lab=VDD}
T {series partner of MQ2PA,
the same 2u} 560 540 0 0 0.2 0.2 {}
N 440 600 440 660 {lab=REQ2}
N 440 720 440 780 {lab=VSS}
N 440 690 460 690 {lab=VSS}
N 460 690 460 740 {lab=VSS}
N 440 740 460 740 {lab=VSS}
T {P1D input, the same
width as MQ2NA} 540 700 0 0 0.2 0.2 {}
N 400 570 400 690 {lab=P1D}
N 340 630 400 630 {lab=P1D}
C {lab_pin.sym} 340 630 0 0 {name=l26 lab=P1D}
N 740 660 740 630 {lab=REQ2}
N 440 630 740 630 {lab=REQ2}
N 740 720 740 780 {lab=VSS}
N 740 690 760 690 {lab=VSS}
N 760 690 760 740 {lab=VSS}
N 740 740 760 740 {lab=VSS}
N 640 690 700 690 {lab=CK}
C {lab_pin.sym} 640 690 0 0 {name=l27 lab=CK}
T {starts the end of phase 2 at
the rising edge, one gap stage
in 0.4 ns} 800 670 0 0 0.2 0.2 {}
N 440 600 1120 600 {lab=REQ2}
C {lab_wire.sym} 960 600 0 0 {name=l28 lab=REQ2}
T {PHASE 2 GAP} 1080 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 510 0 0 {name=MG2AP l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1160 420 1160 480 {lab=VDD}
N 1160 510 1180 510 {lab=VDD}
N 1180 510 1180 460 {lab=VDD}
N 1160 460 1180 460 {lab=VDD}
T {sized like MG1AP, holds phase 2
about 8.5 ns past the rising edge} 1230 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 690 0 0 {name=MG2AN l=4u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1160 720 1160 780 {lab=VSS}
N 1160 690 1180 690 {lab=VSS}
N 1180 690 1180 740 {lab=VSS}
N 1160 740 1180 740 {lab=VSS}
T {4u long and narrowest,
like MG1AN} 1230 675 0 0 0.2 0.2 {}
N 1120 510 1120 690 {lab=REQ2}
N 1160 540 1160 660 {lab=GAP2A}
N 1160 600 1480 600 {lab=GAP2A}
C {lab_wire.sym} 1320 600 0 0 {name=l29 lab=GAP2A}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 510 0 0 {name=MG2BP l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 420 1520 480 {lab=VDD}
N 1520 510 1540 510 {lab=VDD}
N 1540 510 1540 460 {lab=VDD}
N 1520 460 1540 460 {lab=VDD}
T {second gap stage, the same
channels as MG1BP} 1590 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 690 0 0 {name=MG2BN l=4u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1520 720 1520 780 {lab=VSS}
N 1520 690 1540 690 {lab=VSS}
N 1540 690 1540 740 {lab=VSS}
N 1520 740 1540 740 {lab=VSS}
T {4u long and narrowest,
like MG1AN} 1590 675 0 0 0.2 0.2 {}
N 1480 510 1480 690 {lab=GAP2A}
N 1520 540 1520 660 {lab=GAP2B}
N 1520 600 1840 600 {lab=GAP2B}
C {lab_wire.sym} 1680 600 0 0 {name=l30 lab=GAP2B}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 510 0 0 {name=MG2CP l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1880 420 1880 480 {lab=VDD}
N 1880 510 1900 510 {lab=VDD}
N 1900 510 1900 460 {lab=VDD}
N 1880 460 1900 460 {lab=VDD}
T {third gap stage, its light
load sharpens the edge like MG1CP} 1950 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 690 0 0 {name=MG2CN l=4u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1880 720 1880 780 {lab=VSS}
N 1880 690 1900 690 {lab=VSS}
N 1900 690 1900 740 {lab=VSS}
N 1880 740 1900 740 {lab=VSS}
T {4u long and narrowest,
like MG1AN} 1950 675 0 0 0.2 0.2 {}
N 1840 510 1840 690 {lab=GAP2B}
N 1880 540 1880 660 {lab=GAP2C}
N 1880 600 2200 600 {lab=GAP2C}
C {lab_wire.sym} 2040 600 0 0 {name=l31 lab=GAP2C}
T {PHASE 2 DRIVERS} 2180 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 510 0 0 {name=MF2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2240 420 2240 480 {lab=VDD}
N 2240 510 2260 510 {lab=VDD}
N 2260 510 2260 460 {lab=VDD}
N 2240 460 2260 460 {lab=VDD}
T {squares the gap edge into the
P2B driver, sized like MF1P} 2310 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 690 0 0 {name=MF2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2240 720 2240 780 {lab=VSS}
N 2240 690 2260 690 {lab=VSS}
N 2260 690 2260 740 {lab=VSS}
N 2240 740 2260 740 {lab=VSS}
T {half the PMOS width} 2310 675 0 0 0.2 0.2 {}
N 2200 510 2200 690 {lab=GAP2C}
N 2240 540 2240 660 {lab=PRE2}
N 2240 600 2560 600 {lab=PRE2}
C {lab_wire.sym} 2400 600 0 0 {name=l32 lab=PRE2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 510 0 0 {name=MP2BP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2600 420 2600 480 {lab=VDD}
N 2600 510 2620 510 {lab=VDD}
N 2620 510 2620 460 {lab=VDD}
N 2600 460 2620 460 {lab=VDD}
T {sized like MP1P for the
phase 2 switch gates} 2670 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 690 0 0 {name=MP2BN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2600 720 2600 780 {lab=VSS}
N 2600 690 2620 690 {lab=VSS}
N 2620 690 2620 740 {lab=VSS}
N 2600 740 2620 740 {lab=VSS}
T {2.5 times narrower,
like MP1N} 2670 675 0 0 0.2 0.2 {}
N 2560 510 2560 690 {lab=PRE2}
N 2600 540 2600 660 {lab=P2B}
N 2600 600 2920 600 {lab=P2B}
C {lab_wire.sym} 2760 600 0 0 {name=l33 lab=P2B}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 510 0 0 {name=MP2P l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2960 420 2960 480 {lab=VDD}
N 2960 510 2980 510 {lab=VDD}
N 2980 510 2980 460 {lab=VDD}
N 2960 460 2980 460 {lab=VDD}
T {sized like MP1P, driven
from P2B} 3030 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 690 0 0 {name=MP2N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2960 720 2960 780 {lab=VSS}
N 2960 690 2980 690 {lab=VSS}
N 2980 690 2980 740 {lab=VSS}
N 2960 740 2980 740 {lab=VSS}
T {2.5 times narrower,
like MP1N} 3030 675 0 0 0.2 0.2 {}
N 2920 510 2920 690 {lab=P2B}
N 2960 540 2960 660 {lab=P2}
N 2960 600 3280 600 {lab=P2}
C {lab_wire.sym} 3120 600 0 0 {name=l34 lab=P2}
T {DELAYED PHASE 2} 3260 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 510 0 0 {name=MD2P l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3320 420 3320 480 {lab=VDD}
N 3320 510 3340 510 {lab=VDD}
N 3340 510 3340 460 {lab=VDD}
N 3320 460 3340 460 {lab=VDD}
T {2u channels like MD1P,
P2D about 1.5 ns after P2} 3390 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 690 0 0 {name=MD2N l=2u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3320 720 3320 780 {lab=VSS}
N 3320 690 3340 690 {lab=VSS}
N 3340 690 3340 740 {lab=VSS}
N 3320 740 3340 740 {lab=VSS}
T {2u long like MD1N,
at the narrowest width} 3390 675 0 0 0.2 0.2 {}
N 3280 510 3280 690 {lab=P2}
N 3320 540 3320 660 {lab=DLY2}
N 3320 600 3640 600 {lab=DLY2}
C {lab_wire.sym} 3480 600 0 0 {name=l35 lab=DLY2}
C {sg13g2_pr/sg13_hv_pmos.sym} 3660 510 0 0 {name=MP2DP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3680 420 3680 480 {lab=VDD}
N 3680 510 3700 510 {lab=VDD}
N 3700 510 3700 460 {lab=VDD}
N 3680 460 3700 460 {lab=VDD}
T {sized like MP1P for the delayed
phase 2 switch gates} 3750 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3660 690 0 0 {name=MP2DN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3680 720 3680 780 {lab=VSS}
N 3680 690 3700 690 {lab=VSS}
N 3700 690 3700 740 {lab=VSS}
N 3680 740 3700 740 {lab=VSS}
T {2.5 times narrower,
like MP1N} 3750 675 0 0 0.2 0.2 {}
N 3640 510 3640 690 {lab=DLY2}
N 3680 540 3680 660 {lab=P2D}
N 3680 600 4000 600 {lab=P2D}
C {lab_wire.sym} 3840 600 0 0 {name=l36 lab=P2D}
C {sg13g2_pr/sg13_hv_pmos.sym} 4020 510 0 0 {name=MP2DBP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4040 420 4040 480 {lab=VDD}
N 4040 510 4060 510 {lab=VDD}
N 4060 510 4060 460 {lab=VDD}
N 4040 460 4060 460 {lab=VDD}
T {complement of P2D,
sized like MP1P} 4110 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4020 690 0 0 {name=MP2DBN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4040 720 4040 780 {lab=VSS}
N 4040 690 4060 690 {lab=VSS}
N 4060 690 4060 740 {lab=VSS}
N 4040 740 4060 740 {lab=VSS}
T {2.5 times narrower,
like MP1N} 4110 675 0 0 0.2 0.2 {}
N 4000 510 4000 690 {lab=P2D}
N 4040 540 4040 660 {lab=P2DB}
N 4040 600 4140 600 {lab=P2DB}
C {lab_pin.sym} 4140 600 0 1 {name=l37 lab=P2DB}
