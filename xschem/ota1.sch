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
T {IB MIRROR} 0 -780 0 0 0.25 0.25 {}
T {VR SERVO} 600 -780 0 0 0.25 0.25 {}
T {CASCODE BIAS REPLICAS AND BYPASS} 1400 -780 0 0 0.25 0.25 {}
T {FOLDED CASCODE} 2880 -780 0 0 0.25 0.25 {}
T {SWITCHED-CAPACITOR CMFB} 4540 -780 0 0 0.25 0.25 {}
N -100 -700 5700 -700 {lab=VDD}
C {lab_pin.sym} -100 -700 0 0 {name=l1 lab=VDD}
N -100 200 5700 200 {lab=VSS}
C {lab_pin.sym} -100 200 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -580 0 1 {name=MB0 l=3u w=6u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
N 80 -700 80 -610 {lab=VDD}
N 80 -580 60 -580 {lab=VDD}
N 60 -580 60 -630 {lab=VDD}
N 60 -630 80 -630 {lab=VDD}
N 80 -550 80 -520 {lab=IB}
N 80 -520 80 -440 {lab=IB}
N 80 -520 160 -520 {lab=IB}
N 160 -520 160 -580 {lab=IB}
N 120 -580 160 -580 {lab=IB}
N 160 -580 240 -580 {lab=IB}
C {lab_pin.sym} 80 -440 0 0 {name=l3 lab=IB}
T {IB diode,
2.5 uA at tt} -80 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -580 0 0 {name=MB1 l=3u w=6u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
N 280 -700 280 -610 {lab=VDD}
N 280 -580 300 -580 {lab=VDD}
N 300 -580 300 -630 {lab=VDD}
N 280 -630 300 -630 {lab=VDD}
N 280 -550 280 20 {lab=BN}
N 280 20 280 70 {lab=BN}
N 280 20 360 20 {lab=BN}
N 360 20 360 100 {lab=BN}
C {lab_wire.sym} 280 -300 0 1 {name=l4 lab=BN}
T {feeds the BN
diode, 2.5 uA} 300 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 1 {name=MB2 l=2u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
N 280 130 280 200 {lab=VSS}
N 280 100 260 100 {lab=VSS}
N 260 100 260 150 {lab=VSS}
N 260 150 280 150 {lab=VSS}
N 320 100 360 100 {lab=BN}
T {BN diode, the reference
of the sinks and
the tail} 380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -580 0 0 {name=MA6 l=4u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
N 1520 -700 1520 -610 {lab=VDD}
N 1520 -580 1540 -580 {lab=VDD}
N 1540 -580 1540 -630 {lab=VDD}
N 1520 -630 1540 -630 {lab=VDD}
N 1480 -580 1420 -580 {lab=GA}
C {lab_pin.sym} 1420 -580 0 0 {name=l5 lab=GA}
N 1520 -550 1520 -450 {lab=BNC}
N 1520 -450 1520 -400 {lab=BNC}
N 1520 -400 1520 -330 {lab=BNC}
N 1520 -400 1600 -400 {lab=BNC}
N 1600 -400 1600 -300 {lab=BNC}
C {lab_wire.sym} 1520 -480 0 0 {name=l6 lab=BNC}
T {MA5 current into MRC
and R5, so FR = VCM/4} 1240 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -300 0 1 {name=MRC l=6u w=3.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -300 0 0 {name=l7 lab=VSS}
N 1560 -300 1600 -300 {lab=BNC}
N 1600 -300 1680 -300 {lab=BNC}
N 1520 -270 1520 -150 {lab=FR}
C {lab_wire.sym} 1520 -210 0 0 {name=l8 lab=FR}
T {replica of MC1 at its tt
current density, so FN
follows FR} 1240 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -300 0 0 {name=MRS l=6u w=3.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -300 0 1 {name=l9 lab=VSS}
N 1720 -270 1720 -150 {lab=FS}
C {lab_wire.sym} 1720 -210 0 1 {name=l10 lab=FS}
T {copy of MRC, with R7
it sinks the servo
current from BPC} 1820 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -520 0 1 {name=MRP l=2u w=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -520 0 0 {name=l11 lab=VDD}
N 1720 -490 1720 -420 {lab=BPC}
N 1720 -420 1720 -330 {lab=BPC}
N 1720 -420 1800 -420 {lab=BPC}
N 1800 -420 1800 -520 {lab=BPC}
N 1760 -520 1800 -520 {lab=BPC}
C {lab_wire.sym} 1720 -380 0 1 {name=l12 lab=BPC}
T {replica of MC3 at its tt
current density, so XN
and XP follow XR} 1840 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 -220 0 0 {name=MT l=2u w=2u ng=1 m=34 model=sg13_hv_nmos spiceprefix=X}
N 2960 -220 2920 -220 {lab=BN}
C {lab_pin.sym} 2920 -220 0 0 {name=l13 lab=BN}
N 3000 -300 3000 -250 {lab=TAIL}
N 3000 -190 3000 200 {lab=VSS}
N 3000 -220 3020 -220 {lab=VSS}
N 3020 -220 3020 -170 {lab=VSS}
N 3000 -170 3020 -170 {lab=VSS}
T {tail 42.5 uA, slew
current is half of it} 3040 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 -380 0 0 {name=MI1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2860 -380 2800 -380 {lab=INP}
C {lab_pin.sym} 2800 -380 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 2900 -380 0 1 {name=l15 lab=VSS}
N 2900 -350 2900 -300 {lab=TAIL}
N 2900 -300 3000 -300 {lab=TAIL}
N 3000 -300 3100 -300 {lab=TAIL}
C {lab_wire.sym} 2950 -300 0 0 {name=l16 lab=TAIL}
T {NMOS pair, input CM 1.5 V
leaves the tail 0.45 V
at ss_cold} 2690 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 -380 0 1 {name=MI2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3140 -380 3200 -380 {lab=INN}
C {lab_pin.sym} 3200 -380 0 1 {name=l17 lab=INN}
C {lab_pin.sym} 3100 -380 0 0 {name=l18 lab=VSS}
N 3100 -350 3100 -300 {lab=TAIL}
T {the other input, the
size of MI1 for offset} 3150 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 -580 0 0 {name=MP1 l=3u w=6u ng=1 m=34 model=sg13_hv_pmos spiceprefix=X}
N 2660 -700 2660 -610 {lab=VDD}
N 2660 -580 2680 -580 {lab=VDD}
N 2680 -580 2680 -630 {lab=VDD}
N 2660 -630 2680 -630 {lab=VDD}
N 2620 -580 2560 -580 {lab=IB}
C {lab_pin.sym} 2560 -580 0 0 {name=l19 lab=IB}
N 2660 -550 2660 -500 {lab=XN}
N 2660 -500 2660 -450 {lab=XN}
N 2660 -500 2780 -500 {lab=XN}
N 2780 -500 2900 -500 {lab=XN}
N 2900 -500 2900 -410 {lab=XN}
C {lab_wire.sym} 2840 -500 0 0 {name=l20 lab=XN}
T {tail/2 plus output branch,
long for its output resistance
at Vsd 0.4 V} 2260 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 -580 0 1 {name=MP2 l=3u w=6u ng=1 m=34 model=sg13_hv_pmos spiceprefix=X}
N 3340 -700 3340 -610 {lab=VDD}
N 3340 -580 3320 -580 {lab=VDD}
N 3320 -580 3320 -630 {lab=VDD}
N 3320 -630 3340 -630 {lab=VDD}
N 3380 -580 3440 -580 {lab=IB}
C {lab_pin.sym} 3440 -580 0 1 {name=l21 lab=IB}
N 3340 -550 3340 -500 {lab=XP}
N 3340 -500 3340 -450 {lab=XP}
N 3220 -500 3340 -500 {lab=XP}
N 3100 -500 3220 -500 {lab=XP}
N 3100 -500 3100 -410 {lab=XP}
C {lab_wire.sym} 3160 -500 0 0 {name=l22 lab=XP}
T {pairs with MP1, equal
currents in both halves} 3480 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 -420 0 0 {name=MC3 l=2u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2620 -420 2560 -420 {lab=BPC}
C {lab_pin.sym} 2560 -420 0 0 {name=l23 lab=BPC}
N 2660 -420 2700 -420 {lab=VDD}
C {lab_pin.sym} 2700 -420 0 1 {name=l24 lab=VDD}
N 2660 -390 2660 -300 {lab=OUTN}
N 2660 -300 2660 -210 {lab=OUTN}
N 2660 -300 2560 -300 {lab=OUTN}
C {lab_pin.sym} 2560 -300 0 0 {name=l25 lab=OUTN}
T {long folding cascode, gain
at the 2.25 V end of the swing
at 3.0 V and 85 C} 2260 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 -420 0 1 {name=MC4 l=2u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3380 -420 3440 -420 {lab=BPC}
C {lab_pin.sym} 3440 -420 0 1 {name=l26 lab=BPC}
N 3300 -420 3340 -420 {lab=VDD}
C {lab_pin.sym} 3300 -420 0 0 {name=l27 lab=VDD}
N 3340 -390 3340 -300 {lab=OUTP}
N 3340 -300 3340 -210 {lab=OUTP}
N 3340 -300 3440 -300 {lab=OUTP}
C {lab_pin.sym} 3440 -300 0 1 {name=l28 lab=OUTP}
T {pairs with MC3, same
swing on OUTP} 3480 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 -180 0 0 {name=MC1 l=6u w=90u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2620 -180 2560 -180 {lab=BNC}
C {lab_pin.sym} 2560 -180 0 0 {name=l29 lab=BNC}
N 2660 -180 2700 -180 {lab=VSS}
C {lab_pin.sym} 2700 -180 0 1 {name=l30 lab=VSS}
N 2660 -150 2660 -80 {lab=FN}
N 2660 -80 2660 10 {lab=FN}
N 2660 -80 2840 -80 {lab=FN}
N 2840 -80 2840 10 {lab=FN}
C {lab_wire.sym} 2760 -80 0 0 {name=l31 lab=FN}
T {long cascode, gain at the
0.75 V end of the swing
at ff_hot} 2260 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 -180 0 1 {name=MC2 l=6u w=90u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3380 -180 3440 -180 {lab=BNC}
C {lab_pin.sym} 3440 -180 0 1 {name=l32 lab=BNC}
N 3300 -180 3340 -180 {lab=VSS}
C {lab_pin.sym} 3300 -180 0 0 {name=l33 lab=VSS}
N 3340 -150 3340 -80 {lab=FP}
N 3340 -80 3340 10 {lab=FP}
N 3160 -80 3340 -80 {lab=FP}
N 3160 -80 3160 10 {lab=FP}
C {lab_wire.sym} 3240 -80 0 0 {name=l34 lab=FP}
T {pairs with MC1, same
swing on OUTP} 3480 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 40 0 0 {name=MN1 l=6u w=6u ng=1 m=9 model=sg13_hv_nmos spiceprefix=X}
N 2620 40 2560 40 {lab=BN}
C {lab_pin.sym} 2560 40 0 0 {name=l35 lab=BN}
N 2660 70 2660 200 {lab=VSS}
N 2660 40 2680 40 {lab=VSS}
N 2680 40 2680 90 {lab=VSS}
N 2660 90 2680 90 {lab=VSS}
T {fixed share of sink, long
for its output resistance
at Vds 0.4 V} 2260 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 40 0 1 {name=MN2 l=6u w=6u ng=1 m=9 model=sg13_hv_nmos spiceprefix=X}
N 3380 40 3440 40 {lab=BN}
C {lab_pin.sym} 3440 40 0 1 {name=l36 lab=BN}
N 3340 70 3340 200 {lab=VSS}
N 3340 40 3320 40 {lab=VSS}
N 3320 40 3320 90 {lab=VSS}
N 3320 90 3340 90 {lab=VSS}
T {pairs with MN1, same
sink in both halves} 3480 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 40 0 1 {name=MN3 l=2u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
N 2880 40 2920 40 {lab=CMC}
C {lab_pin.sym} 2920 40 0 1 {name=l37 lab=CMC}
N 2840 70 2840 200 {lab=VSS}
N 2840 40 2820 40 {lab=VSS}
N 2820 40 2820 90 {lab=VSS}
N 2820 90 2840 90 {lab=VSS}
T {CMFB share of sink,
kept small for the
CMC gate load} 2700 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 40 0 0 {name=MN4 l=2u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
N 3080 40 3120 40 {lab=CMC}
C {lab_pin.sym} 3080 40 0 0 {name=l38 lab=CMC}
N 3160 70 3160 200 {lab=VSS}
N 3160 40 3180 40 {lab=VSS}
N 3180 40 3180 90 {lab=VSS}
N 3160 90 3180 90 {lab=VSS}
T {pairs with MN3, the
CMC load splits evenly} 3180 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4760 -320 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
N 4760 -380 4760 -350 {lab=OUTP}
N 4760 -380 4980 -380 {lab=OUTP}
C {lab_wire.sym} 4870 -380 0 0 {name=l39 lab=OUTP}
N 4760 -290 4760 -60 {lab=CMC}
T {CMFB sense
on OUTP} 4780 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4640 -320 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
N 4640 -380 4640 -350 {lab=OUTN}
N 4420 -380 4640 -380 {lab=OUTN}
C {lab_wire.sym} 4530 -380 0 0 {name=l40 lab=OUTN}
N 4640 -290 4640 -60 {lab=CMC}
T {pairs with C1,
equal OUTN load} 4450 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5600 -420 0 0 {name=C3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
N 5600 -600 5600 -450 {lab=SPA}
N 5600 -390 5600 -300 {lab=SPB}
T {CMFB refresh, the size
of C1, charged to VCM
and BN in phase 1} 5620 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3800 -420 0 0 {name=C4 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
N 3800 -600 3800 -450 {lab=SNA}
N 3800 -390 3800 -300 {lab=SNB}
T {pairs with C3
on the OUTN side} 3640 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 -480 0 0 {name=MS1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4840 -480 4880 -480 {lab=P2}
C {lab_pin.sym} 4840 -480 0 0 {name=l41 lab=P2}
C {lab_pin.sym} 4920 -480 0 1 {name=l42 lab=VSS}
N 4920 -510 4920 -540 {lab=SPA}
N 4920 -540 4980 -540 {lab=SPA}
N 4920 -450 4920 -420 {lab=OUTP}
N 4920 -420 4980 -420 {lab=OUTP}
T {MS1N and MS1P put the
refresh cap C3 on OUTP
and CMC in phase 2} 4780 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5060 -480 2 0 {name=MS1P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5080 -480 5120 -480 {lab=P2B}
C {lab_pin.sym} 5120 -480 0 1 {name=l43 lab=P2B}
C {lab_pin.sym} 5040 -480 0 0 {name=l44 lab=VDD}
N 5040 -510 5040 -540 {lab=SPA}
N 4980 -540 5040 -540 {lab=SPA}
N 5040 -450 5040 -420 {lab=OUTP}
N 4980 -420 5040 -420 {lab=OUTP}
N 4980 -540 4980 -600 {lab=SPA}
N 4980 -420 4980 -380 {lab=OUTP}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -480 0 1 {name=MS2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4520 -480 4560 -480 {lab=P2}
C {lab_pin.sym} 4560 -480 0 1 {name=l45 lab=P2}
C {lab_pin.sym} 4480 -480 0 0 {name=l46 lab=VSS}
N 4480 -510 4480 -540 {lab=SNA}
N 4420 -540 4480 -540 {lab=SNA}
N 4480 -450 4480 -420 {lab=OUTN}
N 4420 -420 4480 -420 {lab=OUTN}
C {sg13g2_pr/sg13_hv_pmos.sym} 4340 -480 2 1 {name=MS2P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4280 -480 4320 -480 {lab=P2B}
C {lab_pin.sym} 4280 -480 0 0 {name=l47 lab=P2B}
C {lab_pin.sym} 4360 -480 0 1 {name=l48 lab=VDD}
N 4360 -510 4360 -540 {lab=SNA}
N 4360 -540 4420 -540 {lab=SNA}
N 4360 -450 4360 -420 {lab=OUTN}
N 4360 -420 4420 -420 {lab=OUTN}
N 4420 -540 4420 -600 {lab=SNA}
N 4420 -420 4420 -380 {lab=OUTN}
T {MS2N and MS2P pair with
MS1N and MS1P on OUTN} 4240 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 -180 0 0 {name=MS3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4840 -180 4880 -180 {lab=P2}
C {lab_pin.sym} 4840 -180 0 0 {name=l49 lab=P2}
C {lab_pin.sym} 4920 -180 0 1 {name=l50 lab=VSS}
N 4920 -210 4920 -240 {lab=SPB}
N 4920 -240 4980 -240 {lab=SPB}
N 4920 -150 4920 -120 {lab=CMC}
N 4920 -120 4980 -120 {lab=CMC}
C {sg13g2_pr/sg13_hv_pmos.sym} 5060 -180 2 0 {name=MS3P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5080 -180 5120 -180 {lab=P2B}
C {lab_pin.sym} 5120 -180 0 1 {name=l51 lab=P2B}
C {lab_pin.sym} 5040 -180 0 0 {name=l52 lab=VDD}
N 5040 -210 5040 -240 {lab=SPB}
N 4980 -240 5040 -240 {lab=SPB}
N 5040 -150 5040 -120 {lab=CMC}
N 4980 -120 5040 -120 {lab=CMC}
N 4980 -300 4980 -240 {lab=SPB}
N 4980 -120 4980 -60 {lab=CMC}
T {MS3N and MS3P, the CMC
side of C3 in phase 2} 4900 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -180 0 1 {name=MS4N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4520 -180 4560 -180 {lab=P2}
C {lab_pin.sym} 4560 -180 0 1 {name=l53 lab=P2}
C {lab_pin.sym} 4480 -180 0 0 {name=l54 lab=VSS}
N 4480 -210 4480 -240 {lab=SNB}
N 4420 -240 4480 -240 {lab=SNB}
N 4480 -150 4480 -120 {lab=CMC}
N 4420 -120 4480 -120 {lab=CMC}
C {sg13g2_pr/sg13_hv_pmos.sym} 4340 -180 2 1 {name=MS4P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4280 -180 4320 -180 {lab=P2B}
C {lab_pin.sym} 4280 -180 0 0 {name=l55 lab=P2B}
C {lab_pin.sym} 4360 -180 0 1 {name=l56 lab=VDD}
N 4360 -210 4360 -240 {lab=SNB}
N 4360 -240 4420 -240 {lab=SNB}
N 4360 -150 4360 -120 {lab=CMC}
N 4360 -120 4420 -120 {lab=CMC}
N 4420 -300 4420 -240 {lab=SNB}
N 4420 -120 4420 -60 {lab=CMC}
T {MS4N and MS4P pair
with MS3N and MS3P} 4200 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 -480 0 0 {name=MS5N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5240 -480 5280 -480 {lab=P1}
C {lab_pin.sym} 5240 -480 0 0 {name=l57 lab=P1}
C {lab_pin.sym} 5320 -480 0 1 {name=l58 lab=VSS}
N 5320 -510 5320 -540 {lab=SPA}
N 5320 -540 5380 -540 {lab=SPA}
N 5320 -450 5320 -420 {lab=VCM}
N 5320 -420 5380 -420 {lab=VCM}
T {MS5N and MS5P
recharge C3 to VCM
in phase 1} 5260 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5460 -480 2 0 {name=MS5P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5480 -480 5520 -480 {lab=P1B}
C {lab_pin.sym} 5520 -480 0 1 {name=l59 lab=P1B}
C {lab_pin.sym} 5440 -480 0 0 {name=l60 lab=VDD}
N 5440 -510 5440 -540 {lab=SPA}
N 5380 -540 5440 -540 {lab=SPA}
N 5440 -450 5440 -420 {lab=VCM}
N 5380 -420 5440 -420 {lab=VCM}
N 5380 -540 5380 -600 {lab=SPA}
N 5380 -420 5380 -380 {lab=VCM}
C {lab_pin.sym} 5380 -380 0 1 {name=l61 lab=VCM}
N 4980 -600 5380 -600 {lab=SPA}
N 5380 -600 5600 -600 {lab=SPA}
C {lab_wire.sym} 5180 -600 0 0 {name=l62 lab=SPA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 -480 0 1 {name=MS6N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4120 -480 4160 -480 {lab=P1}
C {lab_pin.sym} 4160 -480 0 1 {name=l63 lab=P1}
C {lab_pin.sym} 4080 -480 0 0 {name=l64 lab=VSS}
N 4080 -510 4080 -540 {lab=SNA}
N 4020 -540 4080 -540 {lab=SNA}
N 4080 -450 4080 -420 {lab=VCM}
N 4020 -420 4080 -420 {lab=VCM}
C {sg13g2_pr/sg13_hv_pmos.sym} 3940 -480 2 1 {name=MS6P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3880 -480 3920 -480 {lab=P1B}
C {lab_pin.sym} 3880 -480 0 0 {name=l65 lab=P1B}
C {lab_pin.sym} 3960 -480 0 1 {name=l66 lab=VDD}
N 3960 -510 3960 -540 {lab=SNA}
N 3960 -540 4020 -540 {lab=SNA}
N 3960 -450 3960 -420 {lab=VCM}
N 3960 -420 4020 -420 {lab=VCM}
N 4020 -540 4020 -600 {lab=SNA}
N 4020 -420 4020 -380 {lab=VCM}
C {lab_pin.sym} 4020 -380 0 0 {name=l67 lab=VCM}
N 4020 -600 4420 -600 {lab=SNA}
N 3800 -600 4020 -600 {lab=SNA}
C {lab_wire.sym} 4220 -600 0 0 {name=l68 lab=SNA}
T {MS6N and MS6P pair
with MS5N and MS5P} 3860 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 -180 0 0 {name=MS7N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5240 -180 5280 -180 {lab=P1}
C {lab_pin.sym} 5240 -180 0 0 {name=l69 lab=P1}
C {lab_pin.sym} 5320 -180 0 1 {name=l70 lab=VSS}
N 5320 -210 5320 -240 {lab=SPB}
N 5320 -240 5380 -240 {lab=SPB}
N 5320 -150 5320 -120 {lab=BN}
N 5320 -120 5380 -120 {lab=BN}
T {MS7N and MS7P
recharge C3 to BN
in phase 1} 5260 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5460 -180 2 0 {name=MS7P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5480 -180 5520 -180 {lab=P1B}
C {lab_pin.sym} 5520 -180 0 1 {name=l71 lab=P1B}
C {lab_pin.sym} 5440 -180 0 0 {name=l72 lab=VDD}
N 5440 -210 5440 -240 {lab=SPB}
N 5380 -240 5440 -240 {lab=SPB}
N 5440 -150 5440 -120 {lab=BN}
N 5380 -120 5440 -120 {lab=BN}
N 5380 -300 5380 -240 {lab=SPB}
N 5380 -120 5380 -80 {lab=BN}
C {lab_pin.sym} 5380 -80 0 1 {name=l73 lab=BN}
N 4980 -300 5380 -300 {lab=SPB}
N 5380 -300 5600 -300 {lab=SPB}
C {lab_wire.sym} 5180 -300 0 0 {name=l74 lab=SPB}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 -180 0 1 {name=MS8N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4120 -180 4160 -180 {lab=P1}
C {lab_pin.sym} 4160 -180 0 1 {name=l75 lab=P1}
C {lab_pin.sym} 4080 -180 0 0 {name=l76 lab=VSS}
N 4080 -210 4080 -240 {lab=SNB}
N 4020 -240 4080 -240 {lab=SNB}
N 4080 -150 4080 -120 {lab=BN}
N 4020 -120 4080 -120 {lab=BN}
C {sg13g2_pr/sg13_hv_pmos.sym} 3940 -180 2 1 {name=MS8P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3880 -180 3920 -180 {lab=P1B}
C {lab_pin.sym} 3880 -180 0 0 {name=l77 lab=P1B}
C {lab_pin.sym} 3960 -180 0 1 {name=l78 lab=VDD}
N 3960 -210 3960 -240 {lab=SNB}
N 3960 -240 4020 -240 {lab=SNB}
N 3960 -150 3960 -120 {lab=BN}
N 3960 -120 4020 -120 {lab=BN}
N 4020 -300 4020 -240 {lab=SNB}
N 4020 -120 4020 -80 {lab=BN}
C {lab_pin.sym} 4020 -80 0 0 {name=l79 lab=BN}
N 4020 -300 4420 -300 {lab=SNB}
N 3800 -300 4020 -300 {lab=SNB}
C {lab_wire.sym} 4220 -300 0 0 {name=l80 lab=SNB}
T {MS8N and MS8P pair
with MS7N and MS7P} 3860 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3220 -470 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3220 -440 0 0 {name=l81 lab=VSS}
T {XP wiring, an estimate
for schematic runs,
left out of LVS} 3180 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2780 -470 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2780 -440 0 1 {name=l82 lab=VSS}
T {XN wiring, an estimate
for schematic runs,
left out of LVS} 2720 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4700 0 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
N 4640 -60 4700 -60 {lab=CMC}
N 4700 -60 4760 -60 {lab=CMC}
N 4760 -60 4980 -60 {lab=CMC}
N 4420 -60 4640 -60 {lab=CMC}
N 4700 -60 4700 -30 {lab=CMC}
N 4700 30 4700 200 {lab=VSS}
C {lab_wire.sym} 4870 -60 0 0 {name=l83 lab=CMC}
T {CMC wiring, an estimate
for schematic runs,
left out of LVS} 4720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 -380 0 1 {name=MA1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -380 0 0 {name=l84 lab=VSS}
N 840 -410 840 -460 {lab=VDD}
C {lab_pin.sym} 840 -460 0 0 {name=l85 lab=VDD}
N 840 -350 840 -300 {lab=TA}
T {servo pair, holds
VR at VCM} 900 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -380 0 0 {name=MA2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 640 -380 600 -380 {lab=VCM}
C {lab_pin.sym} 600 -380 0 0 {name=l86 lab=VCM}
C {lab_pin.sym} 680 -380 0 1 {name=l87 lab=VSS}
N 680 -350 680 -300 {lab=TA}
N 680 -300 760 -300 {lab=TA}
N 760 -300 840 -300 {lab=TA}
C {lab_wire.sym} 720 -300 0 0 {name=l88 lab=TA}
T {pairs with MA1, same
size for the VR offset} 460 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -220 0 0 {name=MA3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 720 -220 680 -220 {lab=BN}
C {lab_pin.sym} 680 -220 0 0 {name=l89 lab=BN}
N 760 -300 760 -250 {lab=TA}
N 760 -190 760 200 {lab=VSS}
N 760 -220 780 -220 {lab=VSS}
N 780 -220 780 -170 {lab=VSS}
N 760 -170 780 -170 {lab=VSS}
T {servo tail 1.25 uA, above
the MA2 share of the VR
current at every corner} 460 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -580 0 1 {name=MA4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 680 -700 680 -610 {lab=VDD}
N 680 -580 660 -580 {lab=VDD}
N 660 -580 660 -630 {lab=VDD}
N 660 -630 680 -630 {lab=VDD}
N 680 -550 680 -520 {lab=GA}
N 680 -520 680 -410 {lab=GA}
N 680 -520 760 -520 {lab=GA}
N 760 -520 760 -580 {lab=GA}
N 720 -580 760 -580 {lab=GA}
N 760 -580 840 -580 {lab=GA}
C {lab_wire.sym} 720 -520 0 0 {name=l90 lab=GA}
T {diode load, large for
the MA5 to MA6 match} 460 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -580 0 0 {name=MA5 l=4u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
N 880 -700 880 -610 {lab=VDD}
N 880 -580 900 -580 {lab=VDD}
N 900 -580 900 -630 {lab=VDD}
N 880 -630 900 -630 {lab=VDD}
N 880 -550 880 -530 {lab=VR}
N 880 -530 880 -380 {lab=VR}
N 860 -380 880 -380 {lab=VR}
N 880 -380 880 -300 {lab=VR}
N 880 -300 1000 -300 {lab=VR}
N 1000 -300 1000 -270 {lab=VR}
N 880 -530 1080 -530 {lab=VR}
C {lab_wire.sym} 880 -460 0 1 {name=l91 lab=VR}
T {VCM over R1 to R4,
0.93 uA at tt} 940 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 -500 0 0 {name=C8 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -470 0 1 {name=l96 lab=VSS}
T {1 pF dominant pole,
servo margin above
70 deg} 1060 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 -240 0 0 {name=R1 w=0.5u l=127u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1000 -210 1000 -150 {lab=VR1}
C {lab_wire.sym} 1000 -180 0 1 {name=l92 lab=VR1}
T {375 kohm units,
the ratio to R5
sets FR} 790 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 -120 0 0 {name=R2 w=0.5u l=127u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1000 -90 1000 -30 {lab=VR2}
C {lab_wire.sym} 1000 -60 0 1 {name=l93 lab=VR2}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=R3 w=0.5u l=127u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1000 30 1000 90 {lab=VR3}
C {lab_wire.sym} 1000 60 0 1 {name=l94 lab=VR3}
T {R2, R3 and R4,
units like R1} 790 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 120 0 0 {name=R4 w=0.5u l=127u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1000 150 1000 200 {lab=VSS}
C {sg13g2_pr/rhigh.sym} 1520 -120 0 0 {name=R5 w=0.5u l=127u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1520 -90 1520 200 {lab=VSS}
T {one unit, FR = VCM/4} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1720 -640 0 0 {name=R6 w=0.5u l=127u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1720 -700 1720 -670 {lab=VDD}
N 1720 -610 1720 -550 {lab=XR}
C {lab_wire.sym} 1720 -580 0 1 {name=l95 lab=XR}
T {one unit,
XR = VDD - VCM/4} 1860 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1720 -120 0 0 {name=R7 w=0.5u l=127u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1720 -90 1720 200 {lab=VSS}
T {matches R5} 1740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -480 2 0 {name=C9 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 2100 -700 2100 -510 {lab=VDD}
N 1800 -420 2100 -420 {lab=BPC}
N 2100 -450 2100 -420 {lab=BPC}
T {1 pF bypass, so a 1.1 V
output step through 0.9 fF
more coupling from one
output moves BPC by under
1 mV; larger slows the
servo at power-up} 2120 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1340 -420 0 0 {name=C10 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 1340 -450 1520 -450 {lab=BNC}
C {lab_pin.sym} 1340 -390 0 1 {name=l97 lab=VSS}
T {1 pF bypass of BNC
to VSS, the same kick
bound as C9} 1240 -520 0 0 0.2 0.2 {}
