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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MI0P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=CKB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {clock input} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MI0N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=CKB}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=MI1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=CKB}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=CKI}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MI1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=CKI}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=CKB}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=MS0P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=CKB}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=STBB}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VDD}
T {strobe from the falling clock edge} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MS0N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=STBB}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=CKB}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MS1P l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=STBB}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=STB}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 260 0 0 {name=MS1N l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l29 lab=STB}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=STBB}
C {lab_pin.sym} 340 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 340 260 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=RD w=0.5u l=125u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 230 0 1 {name=l33 lab=CKI}
C {lab_pin.sym} 640 290 0 1 {name=l34 lab=RCD}
T {with CD, sets the strobe lead near 50 ns} 680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 260 0 0 {name=CD model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 960 230 0 1 {name=l35 lab=RCD}
C {lab_pin.sym} 960 290 0 1 {name=l36 lab=VSS}
T {0.6 pF} 1000 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 260 0 0 {name=MD0P l=2u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1260 260 0 0 {name=l38 lab=RCD}
C {lab_pin.sym} 1300 290 0 1 {name=l39 lab=CKDB}
C {lab_pin.sym} 1300 260 0 1 {name=l40 lab=VDD}
T {long channel limits crowbar current on the slow edge} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 260 0 0 {name=MD0N l=2u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l41 lab=CKDB}
C {lab_pin.sym} 1580 260 0 0 {name=l42 lab=RCD}
C {lab_pin.sym} 1620 290 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 260 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MQPA l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=l46 lab=CKB}
C {lab_pin.sym} 20 550 0 1 {name=l47 lab=REQ}
C {lab_pin.sym} 20 520 0 1 {name=l48 lab=VDD}
T {REQ = CK or delayed CK} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 520 0 0 {name=MQPB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 300 520 0 0 {name=l50 lab=CKDB}
C {lab_pin.sym} 340 550 0 1 {name=l51 lab=REQ}
C {lab_pin.sym} 340 520 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 520 0 0 {name=MQNA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l53 lab=REQ}
C {lab_pin.sym} 620 520 0 0 {name=l54 lab=CKB}
C {lab_pin.sym} 660 550 0 1 {name=l55 lab=mq_mid}
C {lab_pin.sym} 660 520 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 520 0 0 {name=MQNB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l57 lab=mq_mid}
C {lab_pin.sym} 940 520 0 0 {name=l58 lab=CKDB}
C {lab_pin.sym} 980 550 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 980 520 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 520 0 0 {name=MQBP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1260 520 0 0 {name=l62 lab=REQ}
C {lab_pin.sym} 1300 550 0 1 {name=l63 lab=REQB}
C {lab_pin.sym} 1300 520 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 520 0 0 {name=MQBN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l65 lab=REQB}
C {lab_pin.sym} 1580 520 0 0 {name=l66 lab=REQ}
C {lab_pin.sym} 1620 550 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1620 520 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MN1PA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} -20 780 0 0 {name=l70 lab=REQB}
C {lab_pin.sym} 20 810 0 1 {name=l71 lab=mn1_mid}
C {lab_pin.sym} 20 780 0 1 {name=l72 lab=VDD}
T {phase 1 waits for P2D low} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 780 0 0 {name=MN1PB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l73 lab=mn1_mid}
C {lab_pin.sym} 300 780 0 0 {name=l74 lab=P2D}
C {lab_pin.sym} 340 810 0 1 {name=l75 lab=G1}
C {lab_pin.sym} 340 780 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 780 0 0 {name=MN1NA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 1 {name=l77 lab=G1}
C {lab_pin.sym} 620 780 0 0 {name=l78 lab=REQB}
C {lab_pin.sym} 660 810 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 660 780 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 780 0 0 {name=MN1NB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 1 {name=l81 lab=G1}
C {lab_pin.sym} 940 780 0 0 {name=l82 lab=P2D}
C {lab_pin.sym} 980 810 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 980 780 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 780 0 0 {name=MN2PA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1260 780 0 0 {name=l86 lab=REQ}
C {lab_pin.sym} 1300 810 0 1 {name=l87 lab=mn2_mid}
C {lab_pin.sym} 1300 780 0 1 {name=l88 lab=VDD}
T {phase 2 waits for P1D low} 1320 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 780 0 0 {name=MN2PB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l89 lab=mn2_mid}
C {lab_pin.sym} 1580 780 0 0 {name=l90 lab=P1D}
C {lab_pin.sym} 1620 810 0 1 {name=l91 lab=G2}
C {lab_pin.sym} 1620 780 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MN2NA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l93 lab=G2}
C {lab_pin.sym} -20 1040 0 0 {name=l94 lab=REQ}
C {lab_pin.sym} 20 1070 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1040 0 0 {name=MN2NB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 1 {name=l97 lab=G2}
C {lab_pin.sym} 300 1040 0 0 {name=l98 lab=P1D}
C {lab_pin.sym} 340 1070 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 340 1040 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1040 0 0 {name=MG1AP l=3u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1010 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 620 1040 0 0 {name=l102 lab=G1}
C {lab_pin.sym} 660 1070 0 1 {name=l103 lab=G1X}
C {lab_pin.sym} 660 1040 0 1 {name=l104 lab=VDD}
T {non-overlap gap, 7 ns} 680 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1040 0 0 {name=MG1AN l=3u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 1 {name=l105 lab=G1X}
C {lab_pin.sym} 940 1040 0 0 {name=l106 lab=G1}
C {lab_pin.sym} 980 1070 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 980 1040 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 1040 0 0 {name=CG1A model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l109 lab=G1X}
C {lab_pin.sym} 1280 1070 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1040 0 0 {name=MG1BP l=3u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1580 1040 0 0 {name=l112 lab=G1X}
C {lab_pin.sym} 1620 1070 0 1 {name=l113 lab=G1Y}
C {lab_pin.sym} 1620 1040 0 1 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MG1BN l=3u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l115 lab=G1Y}
C {lab_pin.sym} -20 1300 0 0 {name=l116 lab=G1X}
C {lab_pin.sym} 20 1330 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 1300 0 0 {name=CG1B model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l119 lab=G1Y}
C {lab_pin.sym} 320 1330 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1300 0 0 {name=MG1CP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 620 1300 0 0 {name=l122 lab=G1Y}
C {lab_pin.sym} 660 1330 0 1 {name=l123 lab=Q1B}
C {lab_pin.sym} 660 1300 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1300 0 0 {name=MG1CN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 1 {name=l125 lab=Q1B}
C {lab_pin.sym} 940 1300 0 0 {name=l126 lab=G1Y}
C {lab_pin.sym} 980 1330 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 980 1300 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1300 0 0 {name=MG1DP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1260 1300 0 0 {name=l130 lab=Q1B}
C {lab_pin.sym} 1300 1330 0 1 {name=l131 lab=Q1}
C {lab_pin.sym} 1300 1300 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1300 0 0 {name=MG1DN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l133 lab=Q1}
C {lab_pin.sym} 1580 1300 0 0 {name=l134 lab=Q1B}
C {lab_pin.sym} 1620 1330 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1620 1300 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=MP1AP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} -20 1560 0 0 {name=l138 lab=Q1}
C {lab_pin.sym} 20 1590 0 1 {name=l139 lab=P1B}
C {lab_pin.sym} 20 1560 0 1 {name=l140 lab=VDD}
T {0.5 pF of switch gates in about 0.5 ns} 40 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1560 0 0 {name=MP1AN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1530 0 1 {name=l141 lab=P1B}
C {lab_pin.sym} 300 1560 0 0 {name=l142 lab=Q1}
C {lab_pin.sym} 340 1590 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 340 1560 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1560 0 0 {name=MP1BP l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1530 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 620 1560 0 0 {name=l146 lab=Q1}
C {lab_pin.sym} 660 1590 0 1 {name=l147 lab=Q1C}
C {lab_pin.sym} 660 1560 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1560 0 0 {name=MP1BN l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1530 0 1 {name=l149 lab=Q1C}
C {lab_pin.sym} 940 1560 0 0 {name=l150 lab=Q1}
C {lab_pin.sym} 980 1590 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 980 1560 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1560 0 0 {name=MP1CP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1530 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 1260 1560 0 0 {name=l154 lab=Q1C}
C {lab_pin.sym} 1300 1590 0 1 {name=l155 lab=P1}
C {lab_pin.sym} 1300 1560 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1560 0 0 {name=MP1CN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l157 lab=P1}
C {lab_pin.sym} 1580 1560 0 0 {name=l158 lab=Q1C}
C {lab_pin.sym} 1620 1590 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1620 1560 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=MD1AP l=2u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} -20 1820 0 0 {name=l162 lab=Q1}
C {lab_pin.sym} 20 1850 0 1 {name=l163 lab=D1X}
C {lab_pin.sym} 20 1820 0 1 {name=l164 lab=VDD}
T {delayed phase, about 3 ns later} 40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1820 0 0 {name=MD1AN l=2u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1790 0 1 {name=l165 lab=D1X}
C {lab_pin.sym} 300 1820 0 0 {name=l166 lab=Q1}
C {lab_pin.sym} 340 1850 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 340 1820 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 1820 0 0 {name=CD1A model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 640 1790 0 1 {name=l169 lab=D1X}
C {lab_pin.sym} 640 1850 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1820 0 0 {name=MD1BP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1790 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 940 1820 0 0 {name=l172 lab=D1X}
C {lab_pin.sym} 980 1850 0 1 {name=l173 lab=D1Y}
C {lab_pin.sym} 980 1820 0 1 {name=l174 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1820 0 0 {name=MD1BN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1790 0 1 {name=l175 lab=D1Y}
C {lab_pin.sym} 1260 1820 0 0 {name=l176 lab=D1X}
C {lab_pin.sym} 1300 1850 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 1300 1820 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1820 0 0 {name=MD1CP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 1580 1820 0 0 {name=l180 lab=D1Y}
C {lab_pin.sym} 1620 1850 0 1 {name=l181 lab=P1DB}
C {lab_pin.sym} 1620 1820 0 1 {name=l182 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=MD1CN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l183 lab=P1DB}
C {lab_pin.sym} -20 2080 0 0 {name=l184 lab=D1Y}
C {lab_pin.sym} 20 2110 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 20 2080 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 2080 0 0 {name=MD1DP l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2050 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 300 2080 0 0 {name=l188 lab=D1Y}
C {lab_pin.sym} 340 2110 0 1 {name=l189 lab=D1Z}
C {lab_pin.sym} 340 2080 0 1 {name=l190 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2080 0 0 {name=MD1DN l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2050 0 1 {name=l191 lab=D1Z}
C {lab_pin.sym} 620 2080 0 0 {name=l192 lab=D1Y}
C {lab_pin.sym} 660 2110 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 660 2080 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2080 0 0 {name=MD1EP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2050 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 940 2080 0 0 {name=l196 lab=D1Z}
C {lab_pin.sym} 980 2110 0 1 {name=l197 lab=P1D}
C {lab_pin.sym} 980 2080 0 1 {name=l198 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 2080 0 0 {name=MD1EN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2050 0 1 {name=l199 lab=P1D}
C {lab_pin.sym} 1260 2080 0 0 {name=l200 lab=D1Z}
C {lab_pin.sym} 1300 2110 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 1300 2080 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2080 0 0 {name=MG2AP l=3u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 1580 2080 0 0 {name=l204 lab=G2}
C {lab_pin.sym} 1620 2110 0 1 {name=l205 lab=G2X}
C {lab_pin.sym} 1620 2080 0 1 {name=l206 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2340 0 0 {name=MG2AN l=3u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l207 lab=G2X}
C {lab_pin.sym} -20 2340 0 0 {name=l208 lab=G2}
C {lab_pin.sym} 20 2370 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 20 2340 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 2340 0 0 {name=CG2A model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 320 2310 0 1 {name=l211 lab=G2X}
C {lab_pin.sym} 320 2370 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2340 0 0 {name=MG2BP l=3u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2310 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 620 2340 0 0 {name=l214 lab=G2X}
C {lab_pin.sym} 660 2370 0 1 {name=l215 lab=G2Y}
C {lab_pin.sym} 660 2340 0 1 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2340 0 0 {name=MG2BN l=3u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2310 0 1 {name=l217 lab=G2Y}
C {lab_pin.sym} 940 2340 0 0 {name=l218 lab=G2X}
C {lab_pin.sym} 980 2370 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 980 2340 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 2340 0 0 {name=CG2B model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 2310 0 1 {name=l221 lab=G2Y}
C {lab_pin.sym} 1280 2370 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2340 0 0 {name=MG2CP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2310 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 1580 2340 0 0 {name=l224 lab=G2Y}
C {lab_pin.sym} 1620 2370 0 1 {name=l225 lab=Q2B}
C {lab_pin.sym} 1620 2340 0 1 {name=l226 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=MG2CN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l227 lab=Q2B}
C {lab_pin.sym} -20 2600 0 0 {name=l228 lab=G2Y}
C {lab_pin.sym} 20 2630 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 20 2600 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 2600 0 0 {name=MG2DP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2570 0 1 {name=l231 lab=VDD}
C {lab_pin.sym} 300 2600 0 0 {name=l232 lab=Q2B}
C {lab_pin.sym} 340 2630 0 1 {name=l233 lab=Q2}
C {lab_pin.sym} 340 2600 0 1 {name=l234 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2600 0 0 {name=MG2DN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2570 0 1 {name=l235 lab=Q2}
C {lab_pin.sym} 620 2600 0 0 {name=l236 lab=Q2B}
C {lab_pin.sym} 660 2630 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 660 2600 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2600 0 0 {name=MP2AP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2570 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 940 2600 0 0 {name=l240 lab=Q2}
C {lab_pin.sym} 980 2630 0 1 {name=l241 lab=P2B}
C {lab_pin.sym} 980 2600 0 1 {name=l242 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 2600 0 0 {name=MP2AN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2570 0 1 {name=l243 lab=P2B}
C {lab_pin.sym} 1260 2600 0 0 {name=l244 lab=Q2}
C {lab_pin.sym} 1300 2630 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 1300 2600 0 1 {name=l246 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2600 0 0 {name=MP2BP l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2570 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 1580 2600 0 0 {name=l248 lab=Q2}
C {lab_pin.sym} 1620 2630 0 1 {name=l249 lab=Q2C}
C {lab_pin.sym} 1620 2600 0 1 {name=l250 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2860 0 0 {name=MP2BN l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l251 lab=Q2C}
C {lab_pin.sym} -20 2860 0 0 {name=l252 lab=Q2}
C {lab_pin.sym} 20 2890 0 1 {name=l253 lab=VSS}
C {lab_pin.sym} 20 2860 0 1 {name=l254 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 2860 0 0 {name=MP2CP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2830 0 1 {name=l255 lab=VDD}
C {lab_pin.sym} 300 2860 0 0 {name=l256 lab=Q2C}
C {lab_pin.sym} 340 2890 0 1 {name=l257 lab=P2}
C {lab_pin.sym} 340 2860 0 1 {name=l258 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2860 0 0 {name=MP2CN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2830 0 1 {name=l259 lab=P2}
C {lab_pin.sym} 620 2860 0 0 {name=l260 lab=Q2C}
C {lab_pin.sym} 660 2890 0 1 {name=l261 lab=VSS}
C {lab_pin.sym} 660 2860 0 1 {name=l262 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2860 0 0 {name=MD2AP l=2u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2830 0 1 {name=l263 lab=VDD}
C {lab_pin.sym} 940 2860 0 0 {name=l264 lab=Q2}
C {lab_pin.sym} 980 2890 0 1 {name=l265 lab=D2X}
C {lab_pin.sym} 980 2860 0 1 {name=l266 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 2860 0 0 {name=MD2AN l=2u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2830 0 1 {name=l267 lab=D2X}
C {lab_pin.sym} 1260 2860 0 0 {name=l268 lab=Q2}
C {lab_pin.sym} 1300 2890 0 1 {name=l269 lab=VSS}
C {lab_pin.sym} 1300 2860 0 1 {name=l270 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 2860 0 0 {name=CD2A model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2830 0 1 {name=l271 lab=D2X}
C {lab_pin.sym} 1600 2890 0 1 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3120 0 0 {name=MD2BP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 1 {name=l273 lab=VDD}
C {lab_pin.sym} -20 3120 0 0 {name=l274 lab=D2X}
C {lab_pin.sym} 20 3150 0 1 {name=l275 lab=D2Y}
C {lab_pin.sym} 20 3120 0 1 {name=l276 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 3120 0 0 {name=MD2BN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3090 0 1 {name=l277 lab=D2Y}
C {lab_pin.sym} 300 3120 0 0 {name=l278 lab=D2X}
C {lab_pin.sym} 340 3150 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 340 3120 0 1 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 3120 0 0 {name=MD2CP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 3090 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 620 3120 0 0 {name=l282 lab=D2Y}
C {lab_pin.sym} 660 3150 0 1 {name=l283 lab=P2DB}
C {lab_pin.sym} 660 3120 0 1 {name=l284 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 3120 0 0 {name=MD2CN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3090 0 1 {name=l285 lab=P2DB}
C {lab_pin.sym} 940 3120 0 0 {name=l286 lab=D2Y}
C {lab_pin.sym} 980 3150 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 980 3120 0 1 {name=l288 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 3120 0 0 {name=MD2DP l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 3090 0 1 {name=l289 lab=VDD}
C {lab_pin.sym} 1260 3120 0 0 {name=l290 lab=D2Y}
C {lab_pin.sym} 1300 3150 0 1 {name=l291 lab=D2Z}
C {lab_pin.sym} 1300 3120 0 1 {name=l292 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3120 0 0 {name=MD2DN l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3090 0 1 {name=l293 lab=D2Z}
C {lab_pin.sym} 1580 3120 0 0 {name=l294 lab=D2Y}
C {lab_pin.sym} 1620 3150 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 1620 3120 0 1 {name=l296 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3380 0 0 {name=MD2EP l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 1 {name=l297 lab=VDD}
C {lab_pin.sym} -20 3380 0 0 {name=l298 lab=D2Z}
C {lab_pin.sym} 20 3410 0 1 {name=l299 lab=P2D}
C {lab_pin.sym} 20 3380 0 1 {name=l300 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 3380 0 0 {name=MD2EN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3350 0 1 {name=l301 lab=P2D}
C {lab_pin.sym} 300 3380 0 0 {name=l302 lab=D2Z}
C {lab_pin.sym} 340 3410 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 340 3380 0 1 {name=l304 lab=VSS}
