v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 20 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 40 0 0 {name=p3 lab=IN}
C {opin.sym} -400 60 0 0 {name=p4 lab=OUT}
C {ipin.sym} -400 80 0 0 {name=p5 lab=IB}
C {ipin.sym} -400 100 0 0 {name=p6 lab=FB}
T {bias} 0 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {20 uA unit, long for low Vdsat} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=M3 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 220 -270 0 1 {name=l11 lab=PB}
C {lab_pin.sym} 220 -300 0 1 {name=l12 lab=AVDD}
T {pmos 20 uA unit} 240 -260 0 0 0.2 0.2 {}
T {input stage} 600 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=M4 l=2u w=8u ng=2 m=12 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l13 lab=AVDD}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 620 -270 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 620 -300 0 1 {name=l16 lab=AVDD}
T {240 uA tail, 0.5 V left at slow_cold 3.0 V} 640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M5 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=X1}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=TAIL}
T {lv pair in its own well, never more than 0.8 V across it} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M6 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l21 lab=TAIL}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=FB}
C {lab_pin.sym} 820 30 0 1 {name=l23 lab=X2}
C {lab_pin.sym} 820 0 0 1 {name=l24 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=M9 l=0.5u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l25 lab=X1}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=CG}
C {lab_pin.sym} 620 330 0 1 {name=l27 lab=G1}
C {lab_pin.sym} 620 300 0 1 {name=l28 lab=X1}
T {cascodes hold the pair at about 0.3 V Vds; 48 um for a small drop, so the pair stays saturated down to 0.65 V input} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=M10 l=0.5u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l29 lab=X2}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=CG}
C {lab_pin.sym} 820 330 0 1 {name=l31 lab=DM}
C {lab_pin.sym} 820 300 0 1 {name=l32 lab=X2}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=M11 l=0.5u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l33 lab=DM}
C {lab_pin.sym} 780 600 0 0 {name=l34 lab=DM}
C {lab_pin.sym} 820 630 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l36 lab=VSS}
T {0.5 um mirror: its low gate voltage keeps the pair saturated down to 0.65 V input, and its pole stays above 600 MHz} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=M12 l=0.5u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l37 lab=G1}
C {lab_pin.sym} 580 600 0 0 {name=l38 lab=DM}
C {lab_pin.sym} 620 630 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l40 lab=VSS}
T {cascode gate follows the tail} 1000 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1000 -300 0 0 {name=R1 w=0.5e-6 l=28e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -330 0 1 {name=l41 lab=TAIL}
C {lab_pin.sym} 1000 -270 0 1 {name=l42 lab=LS}
T {15 kohm, 0.3 V pair Vds at 20 uA} 1020 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M7 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l43 lab=LS}
C {lab_pin.sym} 980 0 0 0 {name=l44 lab=CG}
C {lab_pin.sym} 1020 30 0 1 {name=l45 lab=CG}
C {lab_pin.sym} 1020 0 0 1 {name=l46 lab=LS}
T {replica of M9 at 1/6 current} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=M8 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l47 lab=CG}
C {lab_pin.sym} 980 300 0 0 {name=l48 lab=IB}
C {lab_pin.sym} 1020 330 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=l50 lab=VSS}
T {near 0.2 V at the bottom of the range} 1040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -300 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 1 {name=l51 lab=TAIL}
C {lab_pin.sym} 1200 -270 0 1 {name=l52 lab=CG}
T {0.15 pF} 1220 -260 0 0 0.2 0.2 {}
T {class AB} 1500 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=M13 l=2u w=8u ng=2 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l53 lab=AVDD}
C {lab_pin.sym} 1480 -300 0 0 {name=l54 lab=PB}
C {lab_pin.sym} 1520 -270 0 1 {name=l55 lab=GP}
C {lab_pin.sym} 1520 -300 0 1 {name=l56 lab=AVDD}
T {80 uA through the floating pair} 1540 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M15 l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l57 lab=GP}
C {lab_pin.sym} 1480 0 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 1520 30 0 1 {name=l59 lab=G1}
C {lab_pin.sym} 1520 0 0 1 {name=l60 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=M16 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l61 lab=GP}
C {lab_pin.sym} 1680 0 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 1720 30 0 1 {name=l63 lab=G1}
C {lab_pin.sym} 1720 0 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=M14 l=2u w=16u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l65 lab=G1}
C {lab_pin.sym} 1480 300 0 0 {name=l66 lab=IB}
C {lab_pin.sym} 1520 330 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -300 0 0 {name=M17 l=0.45u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 1 {name=l69 lab=AVDD}
C {lab_pin.sym} 1880 -300 0 0 {name=l70 lab=GP}
C {lab_pin.sym} 1920 -270 0 1 {name=l71 lab=OUT}
C {lab_pin.sym} 1920 -300 0 1 {name=l72 lab=AVDD}
T {pull-up, 0.5 mA idle, over 3 mA peak} 1940 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 300 0 0 {name=M18 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 270 0 1 {name=l73 lab=OUT}
C {lab_pin.sym} 1880 300 0 0 {name=l74 lab=G1}
C {lab_pin.sym} 1920 330 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1920 300 0 1 {name=l76 lab=VSS}
T {pull-down, 0.5 mA idle, over 3 mA peak} 1940 340 0 0 0.2 0.2 {}
T {translinear bias} 2300 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -300 0 0 {name=M19 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 1 {name=l77 lab=AVDD}
C {lab_pin.sym} 2280 -300 0 0 {name=l78 lab=PB}
C {lab_pin.sym} 2320 -270 0 1 {name=l79 lab=VBN}
C {lab_pin.sym} 2320 -300 0 1 {name=l80 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 0 0 0 {name=M20 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l81 lab=VBN}
C {lab_pin.sym} 2280 0 0 0 {name=l82 lab=VBN}
C {lab_pin.sym} 2320 30 0 1 {name=l83 lab=NB}
C {lab_pin.sym} 2320 0 0 1 {name=l84 lab=VSS}
T {M16 at half its width} 2340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 300 0 0 {name=M21 l=0.45u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 1 {name=l85 lab=NB}
C {lab_pin.sym} 2280 300 0 0 {name=l86 lab=NB}
C {lab_pin.sym} 2320 330 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2320 300 0 1 {name=l88 lab=VSS}
T {M18 at 1/25} 2340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -300 0 0 {name=M22 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 1 {name=l89 lab=AVDD}
C {lab_pin.sym} 2580 -300 0 0 {name=l90 lab=PP}
C {lab_pin.sym} 2620 -270 0 1 {name=l91 lab=PP}
C {lab_pin.sym} 2620 -300 0 1 {name=l92 lab=AVDD}
T {M17 at 1/25} 2640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 0 0 0 {name=M23 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l93 lab=PP}
C {lab_pin.sym} 2580 0 0 0 {name=l94 lab=VBP}
C {lab_pin.sym} 2620 30 0 1 {name=l95 lab=VBP}
C {lab_pin.sym} 2620 0 0 1 {name=l96 lab=AVDD}
T {M15 at half its width} 2640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 300 0 0 {name=M24 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 270 0 1 {name=l97 lab=VBP}
C {lab_pin.sym} 2580 300 0 0 {name=l98 lab=IB}
C {lab_pin.sym} 2620 330 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2620 300 0 1 {name=l100 lab=VSS}
T {compensation} 3000 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -300 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -330 0 1 {name=l101 lab=OUT}
C {lab_pin.sym} 3000 -270 0 1 {name=l102 lab=Z1}
T {0.6 pF each} 3020 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 -300 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -330 0 1 {name=l103 lab=OUT}
C {lab_pin.sym} 3200 -270 0 1 {name=l104 lab=Z2}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=R2 w=1e-6 l=8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -30 0 1 {name=l105 lab=Z1}
C {lab_pin.sym} 3000 30 0 1 {name=l106 lab=G1}
T {2 kohm nulling resistors, set for 68 deg at tt} 3020 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 0 0 0 {name=R3 w=1e-6 l=8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -30 0 1 {name=l107 lab=Z2}
C {lab_pin.sym} 3200 30 0 1 {name=l108 lab=GP}
T {estimated wire loads} 3000 260 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 3000 400 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3000 370 0 1 {name=l109 lab=OUT}
C {lab_pin.sym} 3000 430 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3150 400 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3150 370 0 1 {name=l111 lab=G1}
C {lab_pin.sym} 3150 430 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3300 400 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3300 370 0 1 {name=l113 lab=GP}
C {lab_pin.sym} 3300 430 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3450 400 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3450 370 0 1 {name=l115 lab=IN}
C {lab_pin.sym} 3450 430 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 400 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3600 370 0 1 {name=l117 lab=FB}
C {lab_pin.sym} 3600 430 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3750 400 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3750 370 0 1 {name=l119 lab=TAIL}
C {lab_pin.sym} 3750 430 0 1 {name=l120 lab=VSS}
