v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -2000 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -2000 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -2000 -340 0 0 {name=p3 lab=UAP}
C {ipin.sym} -2000 -310 0 0 {name=p4 lab=UBP}
C {ipin.sym} -2000 -280 0 0 {name=p5 lab=UAN}
C {ipin.sym} -2000 -250 0 0 {name=p6 lab=UBN}
C {ipin.sym} -2000 -220 0 0 {name=p7 lab=V1P}
C {ipin.sym} -2000 -190 0 0 {name=p8 lab=V1N}
C {ipin.sym} -2000 -160 0 0 {name=p9 lab=V2P}
C {ipin.sym} -2000 -130 0 0 {name=p10 lab=V2N}
C {ipin.sym} -2000 -100 0 0 {name=p11 lab=VCM}
C {ipin.sym} -2000 -70 0 0 {name=p12 lab=P1}
C {ipin.sym} -2000 -40 0 0 {name=p13 lab=P1B}
C {ipin.sym} -2000 -10 0 0 {name=p14 lab=P2}
C {ipin.sym} -2000 20 0 0 {name=p15 lab=P2B}
C {ipin.sym} -2000 50 0 0 {name=p16 lab=STB}
C {opin.sym} -2000 80 0 0 {name=p17 lab=Y}
C {opin.sym} -2000 110 0 0 {name=p18 lab=YB}
T {SUMMER, POSITIVE SIDE} -1660 -560 0 0 0.25 0.25 {}
T {SUMMER, NEGATIVE SIDE} 1000 -560 0 0 0.25 0.25 {}
T {COMPARATOR} -120 -560 0 0 0.25 0.25 {}
T {OUTPUT BUFFERS AND LATCH} -200 640 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -900 -320 0 0 {name=CAP model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
T {Cu half A, 50 fF, weight 1
of the 1 : 4 : 4 sum} -1000 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -900 -80 0 0 {name=CBP model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
T {Cu half B, 50 fF, with half A
it makes Cu = 0.1 pF} -1000 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -900 160 0 0 {name=C1P model=cap_cmim w=16.28u l=16.28u m=1 spiceprefix=X}
T {C1, 400 fF, four times Cu} -1000 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -900 400 0 0 {name=C2P model=cap_cmim w=16.28u l=16.28u m=1 spiceprefix=X}
T {C2, 400 fF, four times Cu} -1000 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -320 0 1 {name=CAN model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
T {matches CAP} 880 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -80 0 1 {name=CBN model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
T {matches CBP} 880 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 160 0 1 {name=C1N model=cap_cmim w=16.28u l=16.28u m=1 spiceprefix=X}
T {matches C1P} 880 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 1 {name=C2N model=cap_cmim w=16.28u l=16.28u m=1 spiceprefix=X}
T {matches C2P} 880 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1500 -320 0 0 {name=MT0N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1480 -320 0 1 {name=l1 lab=VSS}
N -1580 -320 -1520 -320 {lab=P1}
C {lab_pin.sym} -1580 -320 0 0 {name=l2 lab=P1}
N -1640 -290 -1480 -290 {lab=UAP}
C {lab_pin.sym} -1640 -290 0 0 {name=l3 lab=UAP}
T {tracks 0.75 to 2.25 V
in phase 1 with MT0P} -1600 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 -320 2 0 {name=MT0P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1320 -320 0 0 {name=l4 lab=VDD}
N -1280 -320 -1240 -320 {lab=P1B}
C {lab_pin.sym} -1240 -320 0 1 {name=l5 lab=P1B}
N -1480 -350 -1320 -350 {lab=TAP}
N -1320 -350 -900 -350 {lab=TAP}
N -1480 -290 -1320 -290 {lab=UAP}
C {lab_wire.sym} -1060 -350 0 0 {name=l6 lab=TAP}
T {twice the NMOS width, so the gate
holds its resistance at the top of the span} -1380 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1160 -410 2 1 {name=MR0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1140 -380 -1140 -350 {lab=TAP}
N -1140 -460 -1140 -440 {lab=VCM}
C {lab_pin.sym} -1140 -460 0 1 {name=l7 lab=VCM}
N -1220 -410 -1180 -410 {lab=P2}
C {lab_pin.sym} -1220 -410 0 0 {name=l8 lab=P2}
C {lab_pin.sym} -1140 -410 0 1 {name=l9 lab=VSS}
T {top plate to VCM in phase 2, one narrow
NMOS, as VCM leaves it ample gate drive} -1080 -470 0 0 0.2 0.2 {}
N -900 -290 -800 -290 {lab=SP}
C {sg13g2_pr/sg13_hv_nmos.sym} -1500 -80 0 0 {name=MT1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1480 -80 0 1 {name=l10 lab=VSS}
N -1580 -80 -1520 -80 {lab=P1}
C {lab_pin.sym} -1580 -80 0 0 {name=l11 lab=P1}
N -1640 -50 -1480 -50 {lab=UBP}
C {lab_pin.sym} -1640 -50 0 0 {name=l12 lab=UBP}
T {sized like MT0N,
UBP into half B} -1600 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 -80 2 0 {name=MT1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1320 -80 0 0 {name=l13 lab=VDD}
N -1280 -80 -1240 -80 {lab=P1B}
C {lab_pin.sym} -1240 -80 0 1 {name=l14 lab=P1B}
N -1480 -110 -1320 -110 {lab=TBP}
N -1320 -110 -900 -110 {lab=TBP}
N -1480 -50 -1320 -50 {lab=UBP}
C {lab_wire.sym} -1060 -110 0 0 {name=l15 lab=TBP}
T {sized like MT0P, twice MT1N} -1380 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1160 -170 2 1 {name=MR1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1140 -140 -1140 -110 {lab=TBP}
N -1140 -220 -1140 -200 {lab=VCM}
C {lab_pin.sym} -1140 -220 0 1 {name=l16 lab=VCM}
N -1220 -170 -1180 -170 {lab=P2}
C {lab_pin.sym} -1220 -170 0 0 {name=l17 lab=P2}
C {lab_pin.sym} -1140 -170 0 1 {name=l18 lab=VSS}
T {sized like MR0} -1080 -230 0 0 0.2 0.2 {}
N -900 -50 -800 -50 {lab=SP}
C {sg13g2_pr/sg13_hv_nmos.sym} -1500 160 0 0 {name=MT2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1480 160 0 1 {name=l19 lab=VSS}
N -1580 160 -1520 160 {lab=P1}
C {lab_pin.sym} -1580 160 0 0 {name=l20 lab=P1}
N -1640 190 -1480 190 {lab=V1P}
C {lab_pin.sym} -1640 190 0 0 {name=l21 lab=V1P}
T {sized like MT0N,
V1P into C1} -1600 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 160 2 0 {name=MT2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1320 160 0 0 {name=l22 lab=VDD}
N -1280 160 -1240 160 {lab=P1B}
C {lab_pin.sym} -1240 160 0 1 {name=l23 lab=P1B}
N -1480 130 -1320 130 {lab=T1P}
N -1320 130 -900 130 {lab=T1P}
N -1480 190 -1320 190 {lab=V1P}
C {lab_wire.sym} -1060 130 0 0 {name=l24 lab=T1P}
T {sized like MT0P, twice MT2N} -1380 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1160 70 2 1 {name=MR2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1140 100 -1140 130 {lab=T1P}
N -1140 20 -1140 40 {lab=VCM}
C {lab_pin.sym} -1140 20 0 1 {name=l25 lab=VCM}
N -1220 70 -1180 70 {lab=P2}
C {lab_pin.sym} -1220 70 0 0 {name=l26 lab=P2}
C {lab_pin.sym} -1140 70 0 1 {name=l27 lab=VSS}
T {sized like MR0} -1080 10 0 0 0.2 0.2 {}
N -900 190 -800 190 {lab=SP}
C {sg13g2_pr/sg13_hv_nmos.sym} -1500 400 0 0 {name=MT3N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1480 400 0 1 {name=l28 lab=VSS}
N -1580 400 -1520 400 {lab=P1}
C {lab_pin.sym} -1580 400 0 0 {name=l29 lab=P1}
N -1640 430 -1480 430 {lab=V2P}
C {lab_pin.sym} -1640 430 0 0 {name=l30 lab=V2P}
T {sized like MT2N, V2P into C2} -1600 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 400 2 0 {name=MT3P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1320 400 0 0 {name=l31 lab=VDD}
N -1280 400 -1240 400 {lab=P1B}
C {lab_pin.sym} -1240 400 0 1 {name=l32 lab=P1B}
N -1480 370 -1320 370 {lab=T2P}
N -1320 370 -900 370 {lab=T2P}
N -1480 430 -1320 430 {lab=V2P}
C {lab_wire.sym} -1060 370 0 0 {name=l33 lab=T2P}
T {sized like MT0P, twice MT3N} -1380 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1160 310 2 1 {name=MR3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1140 340 -1140 370 {lab=T2P}
N -1140 260 -1140 280 {lab=VCM}
C {lab_pin.sym} -1140 260 0 1 {name=l34 lab=VCM}
N -1220 310 -1180 310 {lab=P2}
C {lab_pin.sym} -1220 310 0 0 {name=l35 lab=P2}
C {lab_pin.sym} -1140 310 0 1 {name=l36 lab=VSS}
T {sized like MR0} -1080 250 0 0 0.2 0.2 {}
N -900 430 -800 430 {lab=SP}
N -800 -290 -800 460 {lab=SP}
C {lab_wire.sym} -800 -200 0 1 {name=l37 lab=SP}
N -800 520 -800 540 {lab=VCM}
C {lab_pin.sym} -800 540 0 1 {name=l38 lab=VCM}
N -880 490 -840 490 {lab=P2}
C {lab_pin.sym} -880 490 0 0 {name=l39 lab=P2}
C {lab_pin.sym} -800 490 0 1 {name=l40 lab=VSS}
T {resets SP in phase 2, small
as its charge lands on SP} -1060 510 0 0 0.2 0.2 {}
N -800 10 -160 10 {lab=SP}
N -160 10 -160 -40 {lab=SP}
N -160 -40 -140 -40 {lab=SP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -320 0 1 {name=MT4N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -320 0 0 {name=l41 lab=VSS}
N 1520 -320 1580 -320 {lab=P1}
C {lab_pin.sym} 1580 -320 0 1 {name=l42 lab=P1}
N 1480 -290 1640 -290 {lab=UAN}
C {lab_pin.sym} 1640 -290 0 1 {name=l43 lab=UAN}
T {pairs with MT0N,
the same size} 1520 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -320 2 1 {name=MT4P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -320 0 1 {name=l44 lab=VDD}
N 1240 -320 1280 -320 {lab=P1B}
C {lab_pin.sym} 1240 -320 0 0 {name=l45 lab=P1B}
N 1320 -350 1480 -350 {lab=TAN}
N 900 -350 1320 -350 {lab=TAN}
N 1320 -290 1480 -290 {lab=UAN}
C {lab_wire.sym} 1060 -350 0 1 {name=l46 lab=TAN}
T {pairs with MT0P,
the same size} 1260 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -410 2 0 {name=MR4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1140 -380 1140 -350 {lab=TAN}
N 1140 -460 1140 -440 {lab=VCM}
C {lab_pin.sym} 1140 -460 0 0 {name=l47 lab=VCM}
N 1180 -410 1220 -410 {lab=P2}
C {lab_pin.sym} 1220 -410 0 1 {name=l48 lab=P2}
C {lab_pin.sym} 1140 -410 0 0 {name=l49 lab=VSS}
T {pairs with MR0} 1240 -470 0 0 0.2 0.2 {}
N 800 -290 900 -290 {lab=SN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -80 0 1 {name=MT5N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -80 0 0 {name=l50 lab=VSS}
N 1520 -80 1580 -80 {lab=P1}
C {lab_pin.sym} 1580 -80 0 1 {name=l51 lab=P1}
N 1480 -50 1640 -50 {lab=UBN}
C {lab_pin.sym} 1640 -50 0 1 {name=l52 lab=UBN}
T {pairs with MT1N,
the same size} 1520 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -80 2 1 {name=MT5P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -80 0 1 {name=l53 lab=VDD}
N 1240 -80 1280 -80 {lab=P1B}
C {lab_pin.sym} 1240 -80 0 0 {name=l54 lab=P1B}
N 1320 -110 1480 -110 {lab=TBN}
N 900 -110 1320 -110 {lab=TBN}
N 1320 -50 1480 -50 {lab=UBN}
C {lab_wire.sym} 1060 -110 0 1 {name=l55 lab=TBN}
T {pairs with MT1P,
the same size} 1260 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -170 2 0 {name=MR5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1140 -140 1140 -110 {lab=TBN}
N 1140 -220 1140 -200 {lab=VCM}
C {lab_pin.sym} 1140 -220 0 0 {name=l56 lab=VCM}
N 1180 -170 1220 -170 {lab=P2}
C {lab_pin.sym} 1220 -170 0 1 {name=l57 lab=P2}
C {lab_pin.sym} 1140 -170 0 0 {name=l58 lab=VSS}
T {pairs with MR1} 1240 -230 0 0 0.2 0.2 {}
N 800 -50 900 -50 {lab=SN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 160 0 1 {name=MT6N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 160 0 0 {name=l59 lab=VSS}
N 1520 160 1580 160 {lab=P1}
C {lab_pin.sym} 1580 160 0 1 {name=l60 lab=P1}
N 1480 190 1640 190 {lab=V1N}
C {lab_pin.sym} 1640 190 0 1 {name=l61 lab=V1N}
T {pairs with MT2N,
the same size} 1520 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 160 2 1 {name=MT6P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 160 0 1 {name=l62 lab=VDD}
N 1240 160 1280 160 {lab=P1B}
C {lab_pin.sym} 1240 160 0 0 {name=l63 lab=P1B}
N 1320 130 1480 130 {lab=T1N}
N 900 130 1320 130 {lab=T1N}
N 1320 190 1480 190 {lab=V1N}
C {lab_wire.sym} 1060 130 0 1 {name=l64 lab=T1N}
T {pairs with MT2P,
the same size} 1260 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 70 2 0 {name=MR6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1140 100 1140 130 {lab=T1N}
N 1140 20 1140 40 {lab=VCM}
C {lab_pin.sym} 1140 20 0 0 {name=l65 lab=VCM}
N 1180 70 1220 70 {lab=P2}
C {lab_pin.sym} 1220 70 0 1 {name=l66 lab=P2}
C {lab_pin.sym} 1140 70 0 0 {name=l67 lab=VSS}
T {pairs with MR2} 1240 10 0 0 0.2 0.2 {}
N 800 190 900 190 {lab=SN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 1 {name=MT7N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 400 0 0 {name=l68 lab=VSS}
N 1520 400 1580 400 {lab=P1}
C {lab_pin.sym} 1580 400 0 1 {name=l69 lab=P1}
N 1480 430 1640 430 {lab=V2N}
C {lab_pin.sym} 1640 430 0 1 {name=l70 lab=V2N}
T {pairs with MT3N,
the same size} 1520 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 400 2 1 {name=MT7P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 400 0 1 {name=l71 lab=VDD}
N 1240 400 1280 400 {lab=P1B}
C {lab_pin.sym} 1240 400 0 0 {name=l72 lab=P1B}
N 1320 370 1480 370 {lab=T2N}
N 900 370 1320 370 {lab=T2N}
N 1320 430 1480 430 {lab=V2N}
C {lab_wire.sym} 1060 370 0 1 {name=l73 lab=T2N}
T {pairs with MT3P,
the same size} 1260 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 310 2 0 {name=MR7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1140 340 1140 370 {lab=T2N}
N 1140 260 1140 280 {lab=VCM}
C {lab_pin.sym} 1140 260 0 0 {name=l74 lab=VCM}
N 1180 310 1220 310 {lab=P2}
C {lab_pin.sym} 1220 310 0 1 {name=l75 lab=P2}
C {lab_pin.sym} 1140 310 0 0 {name=l76 lab=VSS}
T {pairs with MR3} 1240 250 0 0 0.2 0.2 {}
N 800 430 900 430 {lab=SN}
N 800 -290 800 460 {lab=SN}
C {lab_wire.sym} 800 -200 0 0 {name=l77 lab=SN}
N 800 520 800 540 {lab=VCM}
C {lab_pin.sym} 800 540 0 0 {name=l78 lab=VCM}
N 840 490 880 490 {lab=P2}
C {lab_pin.sym} 880 490 0 1 {name=l79 lab=P2}
C {lab_pin.sym} 800 490 0 0 {name=l80 lab=VSS}
T {pairs with MBP, the same
charge on SN} 900 510 0 0 0.2 0.2 {}
N 160 10 800 10 {lab=SN}
N 160 10 160 -40 {lab=SN}
N 140 -40 160 -40 {lab=SN}
N -560 -480 560 -480 {lab=VDD}
C {lab_pin.sym} -560 -480 0 0 {name=l81 lab=VDD}
N -560 480 560 480 {lab=VSS}
C {lab_pin.sym} -560 480 0 0 {name=l82 lab=VSS}
N -260 -480 -260 -310 {lab=VDD}
N -260 -280 -240 -280 {lab=VDD}
N -240 -280 -240 -330 {lab=VDD}
N -260 -330 -240 -330 {lab=VDD}
N -260 -250 -260 -220 {lab=ON}
N -260 -220 -100 -220 {lab=ON}
N -340 -280 -300 -280 {lab=STB}
C {lab_pin.sym} -340 -280 0 0 {name=l83 lab=STB}
C {lab_wire.sym} -180 -220 0 0 {name=l84 lab=ON}
T {precharges ON while
STB is low} -420 -400 0 0 0.2 0.2 {}
N -100 -480 -100 -310 {lab=VDD}
N -100 -280 -120 -280 {lab=VDD}
N -120 -280 -120 -330 {lab=VDD}
N -100 -330 -120 -330 {lab=VDD}
N -100 -250 -100 -190 {lab=ON}
T {PMOS of the regenerative
pair, as wide as MXP} -200 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 -160 0 0 {name=l85 lab=VSS}
N -100 -130 -100 -70 {lab=DP}
T {NMOS of the regenerative
pair} -330 -190 0 0 0.2 0.2 {}
N -60 -280 -60 -160 {lab=OP}
N 60 -280 60 -160 {lab=ON}
N -100 -200 60 -200 {lab=ON}
N 100 -240 -60 -240 {lab=OP}
N -420 -480 -420 -190 {lab=VDD}
N -420 -160 -400 -160 {lab=VDD}
N -400 -160 -400 -210 {lab=VDD}
N -420 -210 -400 -210 {lab=VDD}
N -420 -130 -420 -100 {lab=DP}
N -420 -100 -100 -100 {lab=DP}
N -500 -160 -460 -160 {lab=STB}
C {lab_pin.sym} -500 -160 0 0 {name=l86 lab=STB}
C {lab_wire.sym} -200 -100 0 0 {name=l87 lab=DP}
T {precharges DP, so the last
decision leaves no memory} -540 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 -40 0 1 {name=l88 lab=VSS}
N -100 -10 -100 40 {lab=TAIL}
T {input pair, 5 mV sigma
per device} -330 30 0 0 0.2 0.2 {}
N -100 40 100 40 {lab=TAIL}
C {lab_wire.sym} -50 40 0 0 {name=l89 lab=TAIL}
N 0 40 0 70 {lab=TAIL}
N 0 130 0 480 {lab=VSS}
N 0 100 20 100 {lab=VSS}
N 20 100 20 150 {lab=VSS}
N 0 150 20 150 {lab=VSS}
N -80 100 -40 100 {lab=STB}
C {lab_pin.sym} -80 100 0 0 {name=l90 lab=STB}
T {tail, on while STB is high,
as wide as one input device} 40 170 0 0 0.2 0.2 {}
N 260 -480 260 -310 {lab=VDD}
N 260 -280 240 -280 {lab=VDD}
N 240 -280 240 -330 {lab=VDD}
N 260 -330 240 -330 {lab=VDD}
N 260 -250 260 -220 {lab=OP}
N 260 -220 100 -220 {lab=OP}
N 340 -280 300 -280 {lab=STB}
C {lab_pin.sym} 340 -280 0 1 {name=l91 lab=STB}
C {lab_wire.sym} 180 -220 0 1 {name=l92 lab=OP}
T {pairs with MPA for OP} 300 -400 0 0 0.2 0.2 {}
N 100 -480 100 -310 {lab=VDD}
N 100 -280 120 -280 {lab=VDD}
N 120 -280 120 -330 {lab=VDD}
N 100 -330 120 -330 {lab=VDD}
N 100 -250 100 -190 {lab=OP}
T {pairs with MYP,
the same size} 60 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -160 0 1 {name=l93 lab=VSS}
N 100 -130 100 -70 {lab=DN}
T {pairs with MXP,
the same size} 190 -190 0 0 0.2 0.2 {}
N 420 -480 420 -190 {lab=VDD}
N 420 -160 400 -160 {lab=VDD}
N 400 -160 400 -210 {lab=VDD}
N 420 -210 400 -210 {lab=VDD}
N 420 -130 420 -100 {lab=DN}
N 420 -100 100 -100 {lab=DN}
N 500 -160 460 -160 {lab=STB}
C {lab_pin.sym} 500 -160 0 1 {name=l94 lab=STB}
C {lab_wire.sym} 200 -100 0 1 {name=l95 lab=DN}
T {pairs with MPC for DN} 340 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -40 0 0 {name=l96 lab=VSS}
N 100 -10 100 40 {lab=TAIL}
T {pairs with MIP, the same
size for the same offset} 180 30 0 0 0.2 0.2 {}
N -1200 720 1200 720 {lab=VDD}
C {lab_pin.sym} -1200 720 0 0 {name=l97 lab=VDD}
N -1200 1080 1200 1080 {lab=VSS}
C {lab_pin.sym} -1200 1080 0 0 {name=l98 lab=VSS}
N -1040 720 -1040 780 {lab=VDD}
N -1040 810 -1020 810 {lab=VDD}
N -1020 810 -1020 760 {lab=VDD}
N -1040 760 -1020 760 {lab=VDD}
T {one small inverter on ON,
equal loads on OP and ON} -980 740 0 0 0.2 0.2 {}
N -1040 1020 -1040 1080 {lab=VSS}
N -1040 990 -1020 990 {lab=VSS}
N -1020 990 -1020 1040 {lab=VSS}
N -1040 1040 -1020 1040 {lab=VSS}
T {half the PMOS width} -980 990 0 0 0.2 0.2 {}
N -1080 810 -1080 990 {lab=ON}
N -1140 900 -1080 900 {lab=ON}
C {lab_pin.sym} -1140 900 0 0 {name=l99 lab=ON}
N -1040 840 -1040 960 {lab=ONB}
N -1040 900 -720 900 {lab=ONB}
C {lab_wire.sym} -880 900 0 0 {name=l100 lab=ONB}
N -680 720 -680 780 {lab=VDD}
N -680 810 -660 810 {lab=VDD}
N -660 810 -660 760 {lab=VDD}
N -680 760 -660 760 {lab=VDD}
T {drives the set input
of the latch, sized like MBAP} -620 740 0 0 0.2 0.2 {}
N -680 1020 -680 1080 {lab=VSS}
N -680 990 -660 990 {lab=VSS}
N -660 990 -660 1040 {lab=VSS}
N -680 1040 -660 1040 {lab=VSS}
T {half the PMOS width} -620 990 0 0 0.2 0.2 {}
N -720 810 -720 990 {lab=ONB}
N -680 840 -680 960 {lab=SETN}
N -680 900 -380 900 {lab=SETN}
C {lab_wire.sym} -530 900 0 0 {name=l101 lab=SETN}
N -340 720 -340 780 {lab=VDD}
N -340 810 -320 810 {lab=VDD}
N -320 810 -320 760 {lab=VDD}
N -340 760 -320 760 {lab=VDD}
T {set side of the latch that holds Y
through phase 2} -560 660 0 0 0.2 0.2 {}
N -140 720 -140 780 {lab=VDD}
N -140 810 -120 810 {lab=VDD}
N -120 810 -120 760 {lab=VDD}
N -140 760 -120 760 {lab=VDD}
N -140 840 -140 870 {lab=Y}
N -340 870 -140 870 {lab=Y}
N -220 810 -180 810 {lab=YB}
C {lab_pin.sym} -220 810 0 0 {name=l102 lab=YB}
T {feedback from YB,
sized like MLYPA} -160 740 0 0 0.2 0.2 {}
N -340 840 -340 900 {lab=Y}
N -340 930 -280 930 {lab=VSS}
C {lab_pin.sym} -280 930 0 1 {name=l103 lab=VSS}
N -340 900 -60 900 {lab=Y}
C {lab_pin.sym} -60 900 0 1 {name=l104 lab=Y}
T {two in series, as wide
as the PMOS} -220 950 0 0 0.2 0.2 {}
N -340 960 -340 1000 {lab=mly_mid}
C {lab_wire.sym} -340 980 0 0 {name=l105 lab=mly_mid}
N -340 1060 -340 1080 {lab=VSS}
N -340 1030 -320 1030 {lab=VSS}
N -320 1030 -320 1070 {lab=VSS}
N -340 1070 -320 1070 {lab=VSS}
N -420 1030 -380 1030 {lab=YB}
C {lab_pin.sym} -420 1030 0 0 {name=l106 lab=YB}
T {lower half of the series pair,
sized like MLYNA} -250 1025 0 0 0.2 0.2 {}
N -380 810 -380 930 {lab=SETN}
N 1040 720 1040 780 {lab=VDD}
N 1040 810 1020 810 {lab=VDD}
N 1020 810 1020 760 {lab=VDD}
N 1040 760 1020 760 {lab=VDD}
T {pairs with MBAP,
so OP sees the load of ON} 840 740 0 0 0.2 0.2 {}
N 1040 1020 1040 1080 {lab=VSS}
N 1040 990 1020 990 {lab=VSS}
N 1020 990 1020 1040 {lab=VSS}
N 1040 1040 1020 1040 {lab=VSS}
T {pairs with MBAN} 880 990 0 0 0.2 0.2 {}
N 1080 810 1080 990 {lab=OP}
N 1080 900 1140 900 {lab=OP}
C {lab_pin.sym} 1140 900 0 1 {name=l107 lab=OP}
N 1040 840 1040 960 {lab=OPB}
N 720 900 1040 900 {lab=OPB}
C {lab_wire.sym} 880 900 0 1 {name=l108 lab=OPB}
N 680 720 680 780 {lab=VDD}
N 680 810 660 810 {lab=VDD}
N 660 810 660 760 {lab=VDD}
N 680 760 660 760 {lab=VDD}
T {pairs with MBCP,
for the reset input} 480 740 0 0 0.2 0.2 {}
N 680 1020 680 1080 {lab=VSS}
N 680 990 660 990 {lab=VSS}
N 660 990 660 1040 {lab=VSS}
N 680 1040 660 1040 {lab=VSS}
T {pairs with MBCN} 520 990 0 0 0.2 0.2 {}
N 720 810 720 990 {lab=OPB}
N 680 840 680 960 {lab=RESETN}
N 380 900 680 900 {lab=RESETN}
C {lab_wire.sym} 530 900 0 1 {name=l109 lab=RESETN}
N 340 720 340 780 {lab=VDD}
N 340 810 320 810 {lab=VDD}
N 320 810 320 760 {lab=VDD}
N 340 760 320 760 {lab=VDD}
T {reset side, pairs with MLYPA} 300 660 0 0 0.2 0.2 {}
N 140 720 140 780 {lab=VDD}
N 140 810 120 810 {lab=VDD}
N 120 810 120 760 {lab=VDD}
N 140 760 120 760 {lab=VDD}
N 140 840 140 870 {lab=YB}
N 140 870 340 870 {lab=YB}
N 180 810 220 810 {lab=Y}
C {lab_pin.sym} 220 810 0 1 {name=l110 lab=Y}
T {feedback from Y,
pairs with MLYPB} 20 740 0 0 0.2 0.2 {}
N 340 840 340 900 {lab=YB}
N 340 930 280 930 {lab=VSS}
C {lab_pin.sym} 280 930 0 0 {name=l111 lab=VSS}
N 60 900 340 900 {lab=YB}
C {lab_pin.sym} 60 900 0 0 {name=l112 lab=YB}
T {pairs with MLYNA} 100 940 0 0 0.2 0.2 {}
N 340 960 340 1000 {lab=mlb_mid}
C {lab_wire.sym} 340 980 0 1 {name=l113 lab=mlb_mid}
N 340 1060 340 1080 {lab=VSS}
N 340 1030 320 1030 {lab=VSS}
N 320 1030 320 1070 {lab=VSS}
N 340 1070 320 1070 {lab=VSS}
N 420 1030 380 1030 {lab=Y}
C {lab_pin.sym} 420 1030 0 1 {name=l114 lab=Y}
T {pairs with MLYNB} 140 1010 0 0 0.2 0.2 {}
N 380 810 380 930 {lab=RESETN}
C {sg13g2_pr/sg13_hv_nmos.sym} -820 490 0 0 {name=MBP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 490 0 1 {name=MBN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 -40 0 0 {name=MIP l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -40 0 1 {name=MIN l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 100 0 0 {name=MTL l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 -160 0 1 {name=MXP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -160 0 0 {name=MXN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 -280 0 1 {name=MYP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -280 0 0 {name=MYN l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 -280 0 0 {name=MPA l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -280 0 1 {name=MPB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -440 -160 0 0 {name=MPC l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -160 0 1 {name=MPD l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1060 810 0 0 {name=MBAP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1060 990 0 0 {name=MBAN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 810 0 1 {name=MBBP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 990 0 1 {name=MBBN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 810 0 0 {name=MBCP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 990 0 0 {name=MBCN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 810 0 1 {name=MBDP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 990 0 1 {name=MBDN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 810 0 0 {name=MLYPA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 810 0 0 {name=MLYPB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 930 0 0 {name=MLYNA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 1030 0 0 {name=MLYNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 810 0 1 {name=MLBPA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 810 0 1 {name=MLBPB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 930 0 1 {name=MLBNA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1030 0 1 {name=MLBNB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
