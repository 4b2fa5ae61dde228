v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=CK}
C {opin.sym} -400 -310 0 0 {name=p4 lab=P1}
C {opin.sym} -400 -280 0 0 {name=p5 lab=P1B}
C {opin.sym} -400 -250 0 0 {name=p6 lab=P1D}
C {opin.sym} -400 -220 0 0 {name=p7 lab=P1DB}
C {opin.sym} -400 -190 0 0 {name=p8 lab=P2}
C {opin.sym} -400 -160 0 0 {name=p9 lab=P2B}
C {opin.sym} -400 -130 0 0 {name=p10 lab=P2D}
C {opin.sym} -400 -100 0 0 {name=p11 lab=P2DB}
C {opin.sym} -400 -70 0 0 {name=p12 lab=STB}
T {STROBE} 0 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MSP l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=STB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {rises at the falling clock edge, about 50 fF of comparator gates in 0.3 ns} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MSN l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=STB}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {2.5 times narrower than MSP for equal edges} 360 40 0 0 0.2 0.2 {}
T {PHASE 1 REQUEST} 640 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=MQ1PA l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=CK}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=REQ1B}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {low while CK and P2DB are high, drives one gap stage of about 30 fF} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MQ1PB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=P2DB}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=REQ1B}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {as MQ1PA} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=MQ1NA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=REQ1B}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=CK}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=req1_mid}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
T {two in series, so as wide as the PMOS} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MQ1NB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=req1_mid}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=P2DB}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=VSS}
T {as MQ1NA} 1640 40 0 0 0.2 0.2 {}
T {PHASE 2 REQUEST} 0 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MQ2PA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=CK}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=req2_mid}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VDD}
T {high while CK and P1D are low, two in series at twice the NAND width} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 260 0 0 {name=MQ2PB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l29 lab=req2_mid}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=P1D}
C {lab_pin.sym} 340 290 0 1 {name=l31 lab=REQ2}
C {lab_pin.sym} 340 260 0 1 {name=l32 lab=VDD}
T {as MQ2PA} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 260 0 0 {name=MQ2NA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l33 lab=REQ2}
C {lab_pin.sym} 620 260 0 0 {name=l34 lab=CK}
C {lab_pin.sym} 660 290 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 660 260 0 1 {name=l36 lab=VSS}
T {starts the end of phase 2 at the rising edge, one gap stage in 0.4 ns} 680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 260 0 0 {name=MQ2NB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l37 lab=REQ2}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=P1D}
C {lab_pin.sym} 980 290 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 980 260 0 1 {name=l40 lab=VSS}
T {as MQ2NA} 1000 300 0 0 0.2 0.2 {}
T {PHASE 1 GAP AND STROBE LEAD} 1280 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 260 0 0 {name=MG1AP l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1260 260 0 0 {name=l42 lab=REQ1B}
C {lab_pin.sym} 1300 290 0 1 {name=l43 lab=GAP1A}
C {lab_pin.sym} 1300 260 0 1 {name=l44 lab=VDD}
T {4 um channels loaded by the next gate give about 2.5 ns a stage with edges of 2 to 5 ns. Three stages keep every gap above 6.9 ns at every corner without a capacitor.} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 260 0 0 {name=MG1AN l=4u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l45 lab=GAP1A}
C {lab_pin.sym} 1580 260 0 0 {name=l46 lab=REQ1B}
C {lab_pin.sym} 1620 290 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1620 260 0 1 {name=l48 lab=VSS}
T {as MG1AP, narrowest device} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MG1BP l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=GAP1A}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=GAP1B}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=VDD}
T {as MG1AP} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 520 0 0 {name=MG1BN l=4u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l53 lab=GAP1B}
C {lab_pin.sym} 300 520 0 0 {name=l54 lab=GAP1A}
C {lab_pin.sym} 340 550 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 340 520 0 1 {name=l56 lab=VSS}
T {as MG1AN} 360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 520 0 0 {name=MG1CP l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 620 520 0 0 {name=l58 lab=GAP1B}
C {lab_pin.sym} 660 550 0 1 {name=l59 lab=GAP1C}
C {lab_pin.sym} 660 520 0 1 {name=l60 lab=VDD}
T {as MG1AP, and its light load sharpens the edge to about 2 ns} 680 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 520 0 0 {name=MG1CN l=4u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l61 lab=GAP1C}
C {lab_pin.sym} 940 520 0 0 {name=l62 lab=GAP1B}
C {lab_pin.sym} 980 550 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 980 520 0 1 {name=l64 lab=VSS}
T {as MG1AN} 1000 560 0 0 0.2 0.2 {}
T {PHASE 1 DRIVERS} 1280 440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 520 0 0 {name=MF1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1260 520 0 0 {name=l66 lab=GAP1C}
C {lab_pin.sym} 1300 550 0 1 {name=l67 lab=PRE1}
C {lab_pin.sym} 1300 520 0 1 {name=l68 lab=VDD}
T {squares the gap edge, one driver gate (45 fF) in 0.6 ns} 1320 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 520 0 0 {name=MF1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l69 lab=PRE1}
C {lab_pin.sym} 1580 520 0 0 {name=l70 lab=GAP1C}
C {lab_pin.sym} 1620 550 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 520 0 1 {name=l72 lab=VSS}
T {half the PMOS width} 1640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MP1P l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=PRE1}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=P1}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=VDD}
T {0.5 pF of switch gates in under 1 ns} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 780 0 0 {name=MP1N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l77 lab=P1}
C {lab_pin.sym} 300 780 0 0 {name=l78 lab=PRE1}
C {lab_pin.sym} 340 810 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 340 780 0 1 {name=l80 lab=VSS}
T {2.5 times narrower than MP1P for equal edges} 360 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 780 0 0 {name=MP1BP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 620 780 0 0 {name=l82 lab=P1}
C {lab_pin.sym} 660 810 0 1 {name=l83 lab=P1B}
C {lab_pin.sym} 660 780 0 1 {name=l84 lab=VDD}
T {as MP1P. Driven from P1, so the PMOS halves of the phase 1 gates open after the bottom-plate switches.} 680 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 780 0 0 {name=MP1BN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 1 {name=l85 lab=P1B}
C {lab_pin.sym} 940 780 0 0 {name=l86 lab=P1}
C {lab_pin.sym} 980 810 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 980 780 0 1 {name=l88 lab=VSS}
T {as MP1N} 1000 820 0 0 0.2 0.2 {}
T {DELAYED PHASE 1} 1280 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 780 0 0 {name=MD1P l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1260 780 0 0 {name=l90 lab=P1}
C {lab_pin.sym} 1300 810 0 1 {name=l91 lab=DLY1}
C {lab_pin.sym} 1300 780 0 1 {name=l92 lab=VDD}
T {2 um channels into the driver gates put P1D about 2 ns after P1} 1320 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 780 0 0 {name=MD1N l=2u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l93 lab=DLY1}
C {lab_pin.sym} 1580 780 0 0 {name=l94 lab=P1}
C {lab_pin.sym} 1620 810 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1620 780 0 1 {name=l96 lab=VSS}
T {as MD1P, narrowest device} 1640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MP1DP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=DLY1}
C {lab_pin.sym} 20 1070 0 1 {name=l99 lab=P1D}
C {lab_pin.sym} 20 1040 0 1 {name=l100 lab=VDD}
T {as MP1P} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1040 0 0 {name=MP1DN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 1 {name=l101 lab=P1D}
C {lab_pin.sym} 300 1040 0 0 {name=l102 lab=DLY1}
C {lab_pin.sym} 340 1070 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 340 1040 0 1 {name=l104 lab=VSS}
T {as MP1N} 360 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1040 0 0 {name=MP1DBP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1010 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 620 1040 0 0 {name=l106 lab=P1D}
C {lab_pin.sym} 660 1070 0 1 {name=l107 lab=P1DB}
C {lab_pin.sym} 660 1040 0 1 {name=l108 lab=VDD}
T {as MP1P} 680 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1040 0 0 {name=MP1DBN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 1 {name=l109 lab=P1DB}
C {lab_pin.sym} 940 1040 0 0 {name=l110 lab=P1D}
C {lab_pin.sym} 980 1070 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 980 1040 0 1 {name=l112 lab=VSS}
T {as MP1N} 1000 1080 0 0 0.2 0.2 {}
T {PHASE 2 GAP} 1280 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1040 0 0 {name=MG2AP l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1260 1040 0 0 {name=l114 lab=REQ2}
C {lab_pin.sym} 1300 1070 0 1 {name=l115 lab=GAP2A}
C {lab_pin.sym} 1300 1040 0 1 {name=l116 lab=VDD}
T {as MG1AP, and holds phase 2 about 8.5 ns past the rising edge} 1320 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1040 0 0 {name=MG2AN l=4u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l117 lab=GAP2A}
C {lab_pin.sym} 1580 1040 0 0 {name=l118 lab=REQ2}
C {lab_pin.sym} 1620 1070 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1620 1040 0 1 {name=l120 lab=VSS}
T {as MG1AN} 1640 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MG2BP l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=GAP2A}
C {lab_pin.sym} 20 1330 0 1 {name=l123 lab=GAP2B}
C {lab_pin.sym} 20 1300 0 1 {name=l124 lab=VDD}
T {as MG1AP} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1300 0 0 {name=MG2BN l=4u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 1 {name=l125 lab=GAP2B}
C {lab_pin.sym} 300 1300 0 0 {name=l126 lab=GAP2A}
C {lab_pin.sym} 340 1330 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 340 1300 0 1 {name=l128 lab=VSS}
T {as MG1AN} 360 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1300 0 0 {name=MG2CP l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 620 1300 0 0 {name=l130 lab=GAP2B}
C {lab_pin.sym} 660 1330 0 1 {name=l131 lab=GAP2C}
C {lab_pin.sym} 660 1300 0 1 {name=l132 lab=VDD}
T {as MG1CP} 680 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1300 0 0 {name=MG2CN l=4u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 1 {name=l133 lab=GAP2C}
C {lab_pin.sym} 940 1300 0 0 {name=l134 lab=GAP2B}
C {lab_pin.sym} 980 1330 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 980 1300 0 1 {name=l136 lab=VSS}
T {as MG1AN} 1000 1340 0 0 0.2 0.2 {}
T {PHASE 2 DRIVERS} 1280 1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1300 0 0 {name=MF2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1260 1300 0 0 {name=l138 lab=GAP2C}
C {lab_pin.sym} 1300 1330 0 1 {name=l139 lab=PRE2}
C {lab_pin.sym} 1300 1300 0 1 {name=l140 lab=VDD}
T {as MF1P} 1320 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1300 0 0 {name=MF2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l141 lab=PRE2}
C {lab_pin.sym} 1580 1300 0 0 {name=l142 lab=GAP2C}
C {lab_pin.sym} 1620 1330 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1620 1300 0 1 {name=l144 lab=VSS}
T {as MF1N} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=MP2BP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} -20 1560 0 0 {name=l146 lab=PRE2}
C {lab_pin.sym} 20 1590 0 1 {name=l147 lab=P2B}
C {lab_pin.sym} 20 1560 0 1 {name=l148 lab=VDD}
T {as MP1P} 40 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1560 0 0 {name=MP2BN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1530 0 1 {name=l149 lab=P2B}
C {lab_pin.sym} 300 1560 0 0 {name=l150 lab=PRE2}
C {lab_pin.sym} 340 1590 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 340 1560 0 1 {name=l152 lab=VSS}
T {as MP1N} 360 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1560 0 0 {name=MP2P l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1530 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 620 1560 0 0 {name=l154 lab=P2B}
C {lab_pin.sym} 660 1590 0 1 {name=l155 lab=P2}
C {lab_pin.sym} 660 1560 0 1 {name=l156 lab=VDD}
T {as MP1P, driven from P2B} 680 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1560 0 0 {name=MP2N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1530 0 1 {name=l157 lab=P2}
C {lab_pin.sym} 940 1560 0 0 {name=l158 lab=P2B}
C {lab_pin.sym} 980 1590 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 980 1560 0 1 {name=l160 lab=VSS}
T {as MP1N} 1000 1600 0 0 0.2 0.2 {}
T {DELAYED PHASE 2} 1280 1480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1560 0 0 {name=MD2P l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1530 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 1260 1560 0 0 {name=l162 lab=P2}
C {lab_pin.sym} 1300 1590 0 1 {name=l163 lab=DLY2}
C {lab_pin.sym} 1300 1560 0 1 {name=l164 lab=VDD}
T {as MD1P, P2D about 1.5 ns after P2} 1320 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1560 0 0 {name=MD2N l=2u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l165 lab=DLY2}
C {lab_pin.sym} 1580 1560 0 0 {name=l166 lab=P2}
C {lab_pin.sym} 1620 1590 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1620 1560 0 1 {name=l168 lab=VSS}
T {as MD1N} 1640 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=MP2DP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} -20 1820 0 0 {name=l170 lab=DLY2}
C {lab_pin.sym} 20 1850 0 1 {name=l171 lab=P2D}
C {lab_pin.sym} 20 1820 0 1 {name=l172 lab=VDD}
T {as MP1P} 40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1820 0 0 {name=MP2DN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1790 0 1 {name=l173 lab=P2D}
C {lab_pin.sym} 300 1820 0 0 {name=l174 lab=DLY2}
C {lab_pin.sym} 340 1850 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 340 1820 0 1 {name=l176 lab=VSS}
T {as MP1N} 360 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1820 0 0 {name=MP2DBP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1790 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 620 1820 0 0 {name=l178 lab=P2D}
C {lab_pin.sym} 660 1850 0 1 {name=l179 lab=P2DB}
C {lab_pin.sym} 660 1820 0 1 {name=l180 lab=VDD}
T {as MP1P} 680 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1820 0 0 {name=MP2DBN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1790 0 1 {name=l181 lab=P2DB}
C {lab_pin.sym} 940 1820 0 0 {name=l182 lab=P2D}
C {lab_pin.sym} 980 1850 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 980 1820 0 1 {name=l184 lab=VSS}
T {as MP1N} 1000 1860 0 0 0.2 0.2 {}
