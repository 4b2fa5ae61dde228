v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -280 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -250 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=VCM}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=IB}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=P1}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=P1B}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=P2}
C {ipin.sym} -400 -70 0 0 {name=p12 lab=P2B}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB0 l=3u w=6u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {IB diode, 2.5 uA at tt} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MB1 l=3u w=6u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=BN}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
T {feeds BN diode, 2.5 uA} 180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MB2 l=2u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=BN}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=BN}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
T {sink and tail reference} 380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MA6 l=4u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=GA}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=BNC}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VDD}
T {MA5 current into MRC and R5, so FR = VCM/4} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MRC l=6u w=3.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=BNC}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=BNC}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=FR}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
T {replica of MC1 at its tt current density, so FN follows FR} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MRS l=6u w=3.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=BPC}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=BNC}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=FS}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=VSS}
T {copy of MRC and R5, sinks the servo current from BPC} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MRP l=2u w=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=XR}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=BPC}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=BPC}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=VDD}
T {replica of MC3 at its tt current density, so XN and XP follow XR} -20 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 220 0 0 {name=MT l=2u w=2u ng=1 m=34 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l29 lab=TAIL}
C {lab_pin.sym} 180 220 0 0 {name=l30 lab=BN}
C {lab_pin.sym} 220 250 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 220 0 1 {name=l32 lab=VSS}
T {tail 42.5 uA, slew current is half of it} 180 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 220 0 0 {name=MI1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l33 lab=XN}
C {lab_pin.sym} 380 220 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 420 250 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 420 220 0 1 {name=l36 lab=VSS}
T {NMOS pair, input CM 1.5 V leaves the tail 0.45 V at ss_cold} 380 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 220 0 0 {name=MI2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l37 lab=XP}
C {lab_pin.sym} 580 220 0 0 {name=l38 lab=INN}
C {lab_pin.sym} 620 250 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 620 220 0 1 {name=l40 lab=VSS}
T {input} 580 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 220 0 0 {name=MP1 l=3u w=6u ng=1 m=34 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 780 220 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 820 250 0 1 {name=l43 lab=XN}
C {lab_pin.sym} 820 220 0 1 {name=l44 lab=VDD}
T {tail/2 plus output branch, long for its output resistance at Vsd 0.4 V} 780 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 220 0 0 {name=MP2 l=3u w=6u ng=1 m=34 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 980 220 0 0 {name=l46 lab=IB}
C {lab_pin.sym} 1020 250 0 1 {name=l47 lab=XP}
C {lab_pin.sym} 1020 220 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=MC3 l=2u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=XN}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=BPC}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=OUTN}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=VDD}
T {long folding cascode, gain at the 2.25 V end of the swing at 3.0 V and 85 C} -20 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 440 0 0 {name=MC4 l=2u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 1 {name=l53 lab=XP}
C {lab_pin.sym} 180 440 0 0 {name=l54 lab=BPC}
C {lab_pin.sym} 220 470 0 1 {name=l55 lab=OUTP}
C {lab_pin.sym} 220 440 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 440 0 0 {name=MC1 l=6u w=90u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 410 0 1 {name=l57 lab=OUTN}
C {lab_pin.sym} 380 440 0 0 {name=l58 lab=BNC}
C {lab_pin.sym} 420 470 0 1 {name=l59 lab=FN}
C {lab_pin.sym} 420 440 0 1 {name=l60 lab=VSS}
T {long cascode, gain at the 0.75 V end of the swing at ff_hot} 380 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 440 0 0 {name=MC2 l=6u w=90u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l61 lab=OUTP}
C {lab_pin.sym} 580 440 0 0 {name=l62 lab=BNC}
C {lab_pin.sym} 620 470 0 1 {name=l63 lab=FP}
C {lab_pin.sym} 620 440 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 440 0 0 {name=MN1 l=6u w=6u ng=1 m=9 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 410 0 1 {name=l65 lab=FN}
C {lab_pin.sym} 780 440 0 0 {name=l66 lab=BN}
C {lab_pin.sym} 820 470 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 820 440 0 1 {name=l68 lab=VSS}
T {fixed share of sink, long for its output resistance at Vds 0.4 V} 780 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 440 0 0 {name=MN2 l=6u w=6u ng=1 m=9 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 410 0 1 {name=l69 lab=FP}
C {lab_pin.sym} 980 440 0 0 {name=l70 lab=BN}
C {lab_pin.sym} 1020 470 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1020 440 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MN3 l=2u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=FN}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=CMC}
C {lab_pin.sym} 20 690 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 660 0 1 {name=l76 lab=VSS}
T {CMFB share of sink, kept small for the CMC gate load} -20 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 660 0 0 {name=MN4 l=2u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l77 lab=FP}
C {lab_pin.sym} 180 660 0 0 {name=l78 lab=CMC}
C {lab_pin.sym} 220 690 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 220 660 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 660 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 630 0 1 {name=l81 lab=OUTP}
C {lab_pin.sym} 400 690 0 1 {name=l82 lab=CMC}
T {CMFB sense} 380 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 660 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 600 630 0 1 {name=l83 lab=OUTN}
C {lab_pin.sym} 600 690 0 1 {name=l84 lab=CMC}
C {sg13g2_pr/cap_cmim.sym} 800 660 0 0 {name=C3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l85 lab=SPA}
C {lab_pin.sym} 800 690 0 1 {name=l86 lab=SPB}
T {CMFB refresh} 780 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 660 0 0 {name=C4 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 630 0 1 {name=l87 lab=SNA}
C {lab_pin.sym} 1000 690 0 1 {name=l88 lab=SNB}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MS1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l89 lab=SPA}
C {lab_pin.sym} -20 880 0 0 {name=l90 lab=P2}
C {lab_pin.sym} 20 910 0 1 {name=l91 lab=OUTP}
C {lab_pin.sym} 20 880 0 1 {name=l92 lab=VSS}
T {refresh caps on outputs in phase 2} -20 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 880 0 0 {name=MS1P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 850 0 1 {name=l93 lab=OUTP}
C {lab_pin.sym} 180 880 0 0 {name=l94 lab=P2B}
C {lab_pin.sym} 220 910 0 1 {name=l95 lab=SPA}
C {lab_pin.sym} 220 880 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 880 0 0 {name=MS2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 850 0 1 {name=l97 lab=SNA}
C {lab_pin.sym} 380 880 0 0 {name=l98 lab=P2}
C {lab_pin.sym} 420 910 0 1 {name=l99 lab=OUTN}
C {lab_pin.sym} 420 880 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 880 0 0 {name=MS2P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 1 {name=l101 lab=OUTN}
C {lab_pin.sym} 580 880 0 0 {name=l102 lab=P2B}
C {lab_pin.sym} 620 910 0 1 {name=l103 lab=SNA}
C {lab_pin.sym} 620 880 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 880 0 0 {name=MS3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 850 0 1 {name=l105 lab=SPB}
C {lab_pin.sym} 780 880 0 0 {name=l106 lab=P2}
C {lab_pin.sym} 820 910 0 1 {name=l107 lab=CMC}
C {lab_pin.sym} 820 880 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 880 0 0 {name=MS3P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 850 0 1 {name=l109 lab=CMC}
C {lab_pin.sym} 980 880 0 0 {name=l110 lab=P2B}
C {lab_pin.sym} 1020 910 0 1 {name=l111 lab=SPB}
C {lab_pin.sym} 1020 880 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MS4N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l113 lab=SNB}
C {lab_pin.sym} -20 1100 0 0 {name=l114 lab=P2}
C {lab_pin.sym} 20 1130 0 1 {name=l115 lab=CMC}
C {lab_pin.sym} 20 1100 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1100 0 0 {name=MS4P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l117 lab=CMC}
C {lab_pin.sym} 180 1100 0 0 {name=l118 lab=P2B}
C {lab_pin.sym} 220 1130 0 1 {name=l119 lab=SNB}
C {lab_pin.sym} 220 1100 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1100 0 0 {name=MS5N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l121 lab=SPA}
C {lab_pin.sym} 380 1100 0 0 {name=l122 lab=P1}
C {lab_pin.sym} 420 1130 0 1 {name=l123 lab=VCM}
C {lab_pin.sym} 420 1100 0 1 {name=l124 lab=VSS}
T {recharged to VCM and BN in phase 1} 380 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1100 0 0 {name=MS5P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l125 lab=VCM}
C {lab_pin.sym} 580 1100 0 0 {name=l126 lab=P1B}
C {lab_pin.sym} 620 1130 0 1 {name=l127 lab=SPA}
C {lab_pin.sym} 620 1100 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1100 0 0 {name=MS6N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l129 lab=SNA}
C {lab_pin.sym} 780 1100 0 0 {name=l130 lab=P1}
C {lab_pin.sym} 820 1130 0 1 {name=l131 lab=VCM}
C {lab_pin.sym} 820 1100 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1100 0 0 {name=MS6P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l133 lab=VCM}
C {lab_pin.sym} 980 1100 0 0 {name=l134 lab=P1B}
C {lab_pin.sym} 1020 1130 0 1 {name=l135 lab=SNA}
C {lab_pin.sym} 1020 1100 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=MS7N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l137 lab=SPB}
C {lab_pin.sym} -20 1320 0 0 {name=l138 lab=P1}
C {lab_pin.sym} 20 1350 0 1 {name=l139 lab=BN}
C {lab_pin.sym} 20 1320 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1320 0 0 {name=MS7P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1290 0 1 {name=l141 lab=BN}
C {lab_pin.sym} 180 1320 0 0 {name=l142 lab=P1B}
C {lab_pin.sym} 220 1350 0 1 {name=l143 lab=SPB}
C {lab_pin.sym} 220 1320 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1320 0 0 {name=MS8N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1290 0 1 {name=l145 lab=SNB}
C {lab_pin.sym} 380 1320 0 0 {name=l146 lab=P1}
C {lab_pin.sym} 420 1350 0 1 {name=l147 lab=BN}
C {lab_pin.sym} 420 1320 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1320 0 0 {name=MS8P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1290 0 1 {name=l149 lab=BN}
C {lab_pin.sym} 580 1320 0 0 {name=l150 lab=P1B}
C {lab_pin.sym} 620 1350 0 1 {name=l151 lab=SNB}
C {lab_pin.sym} 620 1320 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 800 1320 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 1290 0 1 {name=l153 lab=XP}
C {lab_pin.sym} 800 1350 0 1 {name=l154 lab=VSS}
T {folding node wiring, an estimate for the schematic runs; LVS leaves it out} 780 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1320 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 1290 0 1 {name=l155 lab=XN}
C {lab_pin.sym} 1000 1350 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1540 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1510 0 1 {name=l157 lab=CMC}
C {lab_pin.sym} 0 1570 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1760 0 0 {name=MA1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} -20 1760 0 0 {name=l160 lab=VR}
C {lab_pin.sym} 20 1790 0 1 {name=l161 lab=TA}
C {lab_pin.sym} 20 1760 0 1 {name=l162 lab=VSS}
T {servo pair, holds VR at VCM} -20 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1760 0 0 {name=MA2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as MA1} 180 1810 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1730 0 1 {name=l163 lab=GA}
C {lab_pin.sym} 180 1760 0 0 {name=l164 lab=VCM}
C {lab_pin.sym} 220 1790 0 1 {name=l165 lab=TA}
C {lab_pin.sym} 220 1760 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1760 0 0 {name=MA3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1730 0 1 {name=l167 lab=TA}
C {lab_pin.sym} 380 1760 0 0 {name=l168 lab=BN}
C {lab_pin.sym} 420 1790 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 420 1760 0 1 {name=l170 lab=VSS}
T {servo tail 1.25 uA, above the MA2 share of the VR current at every corner} 380 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1760 0 0 {name=MA4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1730 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 580 1760 0 0 {name=l172 lab=GA}
C {lab_pin.sym} 620 1790 0 1 {name=l173 lab=GA}
C {lab_pin.sym} 620 1760 0 1 {name=l174 lab=VDD}
T {diode load, large for the MA5 to MA6 match} 580 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1760 0 0 {name=MA5 l=4u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1730 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 780 1760 0 0 {name=l176 lab=GA}
C {lab_pin.sym} 820 1790 0 1 {name=l177 lab=VR}
C {lab_pin.sym} 820 1760 0 1 {name=l178 lab=VDD}
T {VCM over R1 to R4, 0.93 uA at tt} 780 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1760 0 0 {name=C8 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1730 0 1 {name=l179 lab=VR}
C {lab_pin.sym} 1000 1790 0 1 {name=l180 lab=VSS}
T {1 pF dominant pole, servo margin above 70 deg} 980 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1980 0 0 {name=R1 w=0.5u l=127u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1950 0 1 {name=l181 lab=VR}
C {lab_pin.sym} 0 2010 0 1 {name=l182 lab=VR1}
T {375 kohm units, the ratio sets FR} -20 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 1980 0 0 {name=R2 w=0.5u l=127u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {as R1} 180 2030 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 1950 0 1 {name=l183 lab=VR1}
C {lab_pin.sym} 200 2010 0 1 {name=l184 lab=VR2}
C {sg13g2_pr/rhigh.sym} 400 1980 0 0 {name=R3 w=0.5u l=127u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {as R1} 380 2030 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1950 0 1 {name=l185 lab=VR2}
C {lab_pin.sym} 400 2010 0 1 {name=l186 lab=VR3}
C {sg13g2_pr/rhigh.sym} 600 1980 0 0 {name=R4 w=0.5u l=127u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {as R1} 580 2030 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1950 0 1 {name=l187 lab=VR3}
C {lab_pin.sym} 600 2010 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/rhigh.sym} 800 1980 0 0 {name=R5 w=0.5u l=127u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1950 0 1 {name=l189 lab=FR}
C {lab_pin.sym} 800 2010 0 1 {name=l190 lab=VSS}
T {one unit, FR = VCM/4} 780 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 1980 0 0 {name=R6 w=0.5u l=127u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1950 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 1000 2010 0 1 {name=l192 lab=XR}
T {one unit, XR = VDD - VCM/4} 980 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 1980 0 0 {name=R7 w=0.5u l=127u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1950 0 1 {name=l193 lab=FS}
C {lab_pin.sym} 1200 2010 0 1 {name=l194 lab=VSS}
T {matches R5} 1180 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=C9 model=cap_cmim w=100u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 1 {name=l195 lab=BPC}
C {lab_pin.sym} 0 2230 0 1 {name=l196 lab=VDD}
T {7.8 pF bypass, so a 1.1 V output step through 7 fF more coupling from one output moves BPC by under 1 mV} -20 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2200 0 0 {name=C10 model=cap_cmim w=100u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2170 0 1 {name=l197 lab=BNC}
C {lab_pin.sym} 200 2230 0 1 {name=l198 lab=VSS}
T {7.8 pF bypass of BNC to VSS, the same kick bound as C9} 180 2250 0 0 0.2 0.2 {}
