v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=UAP}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=UBP}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=UAN}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=UBN}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=V1P}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=V1N}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=V2P}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=V2N}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=VCM}
C {ipin.sym} -400 -70 0 0 {name=p12 lab=P1}
C {ipin.sym} -400 -40 0 0 {name=p13 lab=P1B}
C {ipin.sym} -400 -10 0 0 {name=p14 lab=P2}
C {ipin.sym} -400 20 0 0 {name=p15 lab=P2B}
C {ipin.sym} -400 50 0 0 {name=p16 lab=STB}
C {opin.sym} -400 80 0 0 {name=p17 lab=Y}
C {opin.sym} -400 110 0 0 {name=p18 lab=YB}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CAP model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=TAP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=SP}
T {Cu half A, 50 fF} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CBP model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=TBP}
C {lab_pin.sym} 320 30 0 1 {name=l4 lab=SP}
T {Cu half B, 50 fF} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=C1P model=cap_cmim w=16.28u l=16.28u m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=T1P}
C {lab_pin.sym} 640 30 0 1 {name=l6 lab=SP}
T {C1, 400 fF} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C2P model=cap_cmim w=16.28u l=16.28u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l7 lab=T2P}
C {lab_pin.sym} 960 30 0 1 {name=l8 lab=SP}
T {C2, 400 fF} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=CAN model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l9 lab=TAN}
C {lab_pin.sym} 1280 30 0 1 {name=l10 lab=SN}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CBN model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l11 lab=TBN}
C {lab_pin.sym} 1600 30 0 1 {name=l12 lab=SN}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C1N model=cap_cmim w=16.28u l=16.28u m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l13 lab=T1N}
C {lab_pin.sym} 0 290 0 1 {name=l14 lab=SN}
C {sg13g2_pr/cap_cmim.sym} 320 260 0 0 {name=C2N model=cap_cmim w=16.28u l=16.28u m=1 spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l15 lab=T2N}
C {lab_pin.sym} 320 290 0 1 {name=l16 lab=SN}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 260 0 0 {name=MT0N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l17 lab=TAP}
C {lab_pin.sym} 620 260 0 0 {name=l18 lab=P1}
C {lab_pin.sym} 660 290 0 1 {name=l19 lab=UAP}
C {lab_pin.sym} 660 260 0 1 {name=l20 lab=VSS}
T {tracks 0.75 to 2.25 V in phase 1} 680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 260 0 0 {name=MT0P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l21 lab=UAP}
C {lab_pin.sym} 940 260 0 0 {name=l22 lab=P1B}
C {lab_pin.sym} 980 290 0 1 {name=l23 lab=TAP}
C {lab_pin.sym} 980 260 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 260 0 0 {name=MR0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l25 lab=TAP}
C {lab_pin.sym} 1260 260 0 0 {name=l26 lab=P2}
C {lab_pin.sym} 1300 290 0 1 {name=l27 lab=VCM}
C {lab_pin.sym} 1300 260 0 1 {name=l28 lab=VSS}
T {top plate to VCM} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 260 0 0 {name=MT1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l29 lab=TBP}
C {lab_pin.sym} 1580 260 0 0 {name=l30 lab=P1}
C {lab_pin.sym} 1620 290 0 1 {name=l31 lab=UBP}
C {lab_pin.sym} 1620 260 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MT1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=UBP}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=P1B}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=TBP}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 520 0 0 {name=MR1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l37 lab=TBP}
C {lab_pin.sym} 300 520 0 0 {name=l38 lab=P2}
C {lab_pin.sym} 340 550 0 1 {name=l39 lab=VCM}
C {lab_pin.sym} 340 520 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 520 0 0 {name=MT2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l41 lab=T1P}
C {lab_pin.sym} 620 520 0 0 {name=l42 lab=P1}
C {lab_pin.sym} 660 550 0 1 {name=l43 lab=V1P}
C {lab_pin.sym} 660 520 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 520 0 0 {name=MT2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l45 lab=V1P}
C {lab_pin.sym} 940 520 0 0 {name=l46 lab=P1B}
C {lab_pin.sym} 980 550 0 1 {name=l47 lab=T1P}
C {lab_pin.sym} 980 520 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 520 0 0 {name=MR2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 1 {name=l49 lab=T1P}
C {lab_pin.sym} 1260 520 0 0 {name=l50 lab=P2}
C {lab_pin.sym} 1300 550 0 1 {name=l51 lab=VCM}
C {lab_pin.sym} 1300 520 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 520 0 0 {name=MT3N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l53 lab=T2P}
C {lab_pin.sym} 1580 520 0 0 {name=l54 lab=P1}
C {lab_pin.sym} 1620 550 0 1 {name=l55 lab=V2P}
C {lab_pin.sym} 1620 520 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MT3P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l57 lab=V2P}
C {lab_pin.sym} -20 780 0 0 {name=l58 lab=P1B}
C {lab_pin.sym} 20 810 0 1 {name=l59 lab=T2P}
C {lab_pin.sym} 20 780 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 780 0 0 {name=MR3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l61 lab=T2P}
C {lab_pin.sym} 300 780 0 0 {name=l62 lab=P2}
C {lab_pin.sym} 340 810 0 1 {name=l63 lab=VCM}
C {lab_pin.sym} 340 780 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 780 0 0 {name=MT4N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 1 {name=l65 lab=TAN}
C {lab_pin.sym} 620 780 0 0 {name=l66 lab=P1}
C {lab_pin.sym} 660 810 0 1 {name=l67 lab=UAN}
C {lab_pin.sym} 660 780 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 780 0 0 {name=MT4P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 1 {name=l69 lab=UAN}
C {lab_pin.sym} 940 780 0 0 {name=l70 lab=P1B}
C {lab_pin.sym} 980 810 0 1 {name=l71 lab=TAN}
C {lab_pin.sym} 980 780 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 780 0 0 {name=MR4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 1 {name=l73 lab=TAN}
C {lab_pin.sym} 1260 780 0 0 {name=l74 lab=P2}
C {lab_pin.sym} 1300 810 0 1 {name=l75 lab=VCM}
C {lab_pin.sym} 1300 780 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 780 0 0 {name=MT5N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l77 lab=TBN}
C {lab_pin.sym} 1580 780 0 0 {name=l78 lab=P1}
C {lab_pin.sym} 1620 810 0 1 {name=l79 lab=UBN}
C {lab_pin.sym} 1620 780 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MT5P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l81 lab=UBN}
C {lab_pin.sym} -20 1040 0 0 {name=l82 lab=P1B}
C {lab_pin.sym} 20 1070 0 1 {name=l83 lab=TBN}
C {lab_pin.sym} 20 1040 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1040 0 0 {name=MR5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 1 {name=l85 lab=TBN}
C {lab_pin.sym} 300 1040 0 0 {name=l86 lab=P2}
C {lab_pin.sym} 340 1070 0 1 {name=l87 lab=VCM}
C {lab_pin.sym} 340 1040 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1040 0 0 {name=MT6N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1010 0 1 {name=l89 lab=T1N}
C {lab_pin.sym} 620 1040 0 0 {name=l90 lab=P1}
C {lab_pin.sym} 660 1070 0 1 {name=l91 lab=V1N}
C {lab_pin.sym} 660 1040 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1040 0 0 {name=MT6P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1010 0 1 {name=l93 lab=V1N}
C {lab_pin.sym} 940 1040 0 0 {name=l94 lab=P1B}
C {lab_pin.sym} 980 1070 0 1 {name=l95 lab=T1N}
C {lab_pin.sym} 980 1040 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1040 0 0 {name=MR6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 1 {name=l97 lab=T1N}
C {lab_pin.sym} 1260 1040 0 0 {name=l98 lab=P2}
C {lab_pin.sym} 1300 1070 0 1 {name=l99 lab=VCM}
C {lab_pin.sym} 1300 1040 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1040 0 0 {name=MT7N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l101 lab=T2N}
C {lab_pin.sym} 1580 1040 0 0 {name=l102 lab=P1}
C {lab_pin.sym} 1620 1070 0 1 {name=l103 lab=V2N}
C {lab_pin.sym} 1620 1040 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MT7P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l105 lab=V2N}
C {lab_pin.sym} -20 1300 0 0 {name=l106 lab=P1B}
C {lab_pin.sym} 20 1330 0 1 {name=l107 lab=T2N}
C {lab_pin.sym} 20 1300 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1300 0 0 {name=MR7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 1 {name=l109 lab=T2N}
C {lab_pin.sym} 300 1300 0 0 {name=l110 lab=P2}
C {lab_pin.sym} 340 1330 0 1 {name=l111 lab=VCM}
C {lab_pin.sym} 340 1300 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1300 0 0 {name=MBP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 1 {name=l113 lab=SP}
C {lab_pin.sym} 620 1300 0 0 {name=l114 lab=P2}
C {lab_pin.sym} 660 1330 0 1 {name=l115 lab=VCM}
C {lab_pin.sym} 660 1300 0 1 {name=l116 lab=VSS}
T {small: its charge lands on the summing node} 680 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1300 0 0 {name=MBN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 1 {name=l117 lab=SN}
C {lab_pin.sym} 940 1300 0 0 {name=l118 lab=P2}
C {lab_pin.sym} 980 1330 0 1 {name=l119 lab=VCM}
C {lab_pin.sym} 980 1300 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1300 0 0 {name=MIP l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 1 {name=l121 lab=DP}
C {lab_pin.sym} 1260 1300 0 0 {name=l122 lab=SP}
C {lab_pin.sym} 1300 1330 0 1 {name=l123 lab=TAIL}
C {lab_pin.sym} 1300 1300 0 1 {name=l124 lab=VSS}
T {input pair, 5 mV sigma per device} 1320 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1300 0 0 {name=MIN l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l125 lab=DN}
C {lab_pin.sym} 1580 1300 0 0 {name=l126 lab=SN}
C {lab_pin.sym} 1620 1330 0 1 {name=l127 lab=TAIL}
C {lab_pin.sym} 1620 1300 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MTL l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l129 lab=TAIL}
C {lab_pin.sym} -20 1560 0 0 {name=l130 lab=STB}
C {lab_pin.sym} 20 1590 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 20 1560 0 1 {name=l132 lab=VSS}
T {tail, on while STB is high} 40 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1560 0 0 {name=MXP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1530 0 1 {name=l133 lab=ON}
C {lab_pin.sym} 300 1560 0 0 {name=l134 lab=OP}
C {lab_pin.sym} 340 1590 0 1 {name=l135 lab=DP}
C {lab_pin.sym} 340 1560 0 1 {name=l136 lab=VSS}
T {regenerative pair} 360 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1560 0 0 {name=MXN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1530 0 1 {name=l137 lab=OP}
C {lab_pin.sym} 620 1560 0 0 {name=l138 lab=ON}
C {lab_pin.sym} 660 1590 0 1 {name=l139 lab=DN}
C {lab_pin.sym} 660 1560 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1560 0 0 {name=MYP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1530 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 940 1560 0 0 {name=l142 lab=OP}
C {lab_pin.sym} 980 1590 0 1 {name=l143 lab=ON}
C {lab_pin.sym} 980 1560 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1560 0 0 {name=MYN l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1530 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 1260 1560 0 0 {name=l146 lab=ON}
C {lab_pin.sym} 1300 1590 0 1 {name=l147 lab=OP}
C {lab_pin.sym} 1300 1560 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1560 0 0 {name=MPA l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 1580 1560 0 0 {name=l150 lab=STB}
C {lab_pin.sym} 1620 1590 0 1 {name=l151 lab=ON}
C {lab_pin.sym} 1620 1560 0 1 {name=l152 lab=VDD}
T {precharge while STB is low} 1640 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=MPB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} -20 1820 0 0 {name=l154 lab=STB}
C {lab_pin.sym} 20 1850 0 1 {name=l155 lab=OP}
C {lab_pin.sym} 20 1820 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1820 0 0 {name=MPC l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1790 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 300 1820 0 0 {name=l158 lab=STB}
C {lab_pin.sym} 340 1850 0 1 {name=l159 lab=DP}
C {lab_pin.sym} 340 1820 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1820 0 0 {name=MPD l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1790 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 620 1820 0 0 {name=l162 lab=STB}
C {lab_pin.sym} 660 1850 0 1 {name=l163 lab=DN}
C {lab_pin.sym} 660 1820 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1820 0 0 {name=MBAP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1790 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 940 1820 0 0 {name=l166 lab=ON}
C {lab_pin.sym} 980 1850 0 1 {name=l167 lab=ONB}
C {lab_pin.sym} 980 1820 0 1 {name=l168 lab=VDD}
T {equal loads on OP and ON} 1000 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1820 0 0 {name=MBAN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1790 0 1 {name=l169 lab=ONB}
C {lab_pin.sym} 1260 1820 0 0 {name=l170 lab=ON}
C {lab_pin.sym} 1300 1850 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 1300 1820 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1820 0 0 {name=MBBP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 1580 1820 0 0 {name=l174 lab=OP}
C {lab_pin.sym} 1620 1850 0 1 {name=l175 lab=OPB}
C {lab_pin.sym} 1620 1820 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=MBBN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l177 lab=OPB}
C {lab_pin.sym} -20 2080 0 0 {name=l178 lab=OP}
C {lab_pin.sym} 20 2110 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 20 2080 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 2080 0 0 {name=MBCP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2050 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 300 2080 0 0 {name=l182 lab=ONB}
C {lab_pin.sym} 340 2110 0 1 {name=l183 lab=SETN}
C {lab_pin.sym} 340 2080 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2080 0 0 {name=MBCN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2050 0 1 {name=l185 lab=SETN}
C {lab_pin.sym} 620 2080 0 0 {name=l186 lab=ONB}
C {lab_pin.sym} 660 2110 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 660 2080 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2080 0 0 {name=MBDP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2050 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 940 2080 0 0 {name=l190 lab=OPB}
C {lab_pin.sym} 980 2110 0 1 {name=l191 lab=RESETN}
C {lab_pin.sym} 980 2080 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 2080 0 0 {name=MBDN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2050 0 1 {name=l193 lab=RESETN}
C {lab_pin.sym} 1260 2080 0 0 {name=l194 lab=OPB}
C {lab_pin.sym} 1300 2110 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 1300 2080 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2080 0 0 {name=MLYPA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 1580 2080 0 0 {name=l198 lab=SETN}
C {lab_pin.sym} 1620 2110 0 1 {name=l199 lab=Y}
C {lab_pin.sym} 1620 2080 0 1 {name=l200 lab=VDD}
T {latch holds y through phase 2} 1640 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2340 0 0 {name=MLYPB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} -20 2340 0 0 {name=l202 lab=YB}
C {lab_pin.sym} 20 2370 0 1 {name=l203 lab=Y}
C {lab_pin.sym} 20 2340 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2340 0 0 {name=MLYNA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2310 0 1 {name=l205 lab=Y}
C {lab_pin.sym} 300 2340 0 0 {name=l206 lab=SETN}
C {lab_pin.sym} 340 2370 0 1 {name=l207 lab=mly_mid}
C {lab_pin.sym} 340 2340 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2340 0 0 {name=MLYNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2310 0 1 {name=l209 lab=mly_mid}
C {lab_pin.sym} 620 2340 0 0 {name=l210 lab=YB}
C {lab_pin.sym} 660 2370 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 660 2340 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2340 0 0 {name=MLBPA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2310 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 940 2340 0 0 {name=l214 lab=RESETN}
C {lab_pin.sym} 980 2370 0 1 {name=l215 lab=YB}
C {lab_pin.sym} 980 2340 0 1 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 2340 0 0 {name=MLBPB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2310 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 1260 2340 0 0 {name=l218 lab=Y}
C {lab_pin.sym} 1300 2370 0 1 {name=l219 lab=YB}
C {lab_pin.sym} 1300 2340 0 1 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2340 0 0 {name=MLBNA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2310 0 1 {name=l221 lab=YB}
C {lab_pin.sym} 1580 2340 0 0 {name=l222 lab=RESETN}
C {lab_pin.sym} 1620 2370 0 1 {name=l223 lab=mlb_mid}
C {lab_pin.sym} 1620 2340 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=MLBNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l225 lab=mlb_mid}
C {lab_pin.sym} -20 2600 0 0 {name=l226 lab=Y}
C {lab_pin.sym} 20 2630 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 20 2600 0 1 {name=l228 lab=VSS}
