v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -400 -210 0 0 {name=p4 lab=VREF}
C {opin.sym} -400 -180 0 0 {name=p5 lab=IB_GM}
C {opin.sym} -400 -150 0 0 {name=p6 lab=IB_INTA}
C {opin.sym} -400 -120 0 0 {name=p7 lab=IB_INTB}
C {opin.sym} -400 -90 0 0 {name=p8 lab=IB_THA}
C {opin.sym} -400 -60 0 0 {name=p9 lab=IB_THB}
C {opin.sym} -400 -30 0 0 {name=p10 lab=IB_MUX}
C {opin.sym} -400 0 0 0 {name=p11 lab=IB_BUFP}
C {opin.sym} -400 30 0 0 {name=p12 lab=IB_BUFN}
C {opin.sym} -400 60 0 0 {name=p13 lab=IB_PED}
T {IBIAS mirror: one 20 uA pmos per block and the ota tails} -140 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IBIAS diode} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=PD}
C {lab_pin.sym} 280 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MP0 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 540 30 0 1 {name=l10 lab=PD}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=PD}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=AVDD}
T {20 uA per w=8u l=2u} 500 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MP2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=AVDD}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=IB_INTA}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=PD}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MP3 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} 1060 30 0 1 {name=l18 lab=IB_INTB}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=PD}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MP4 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=AVDD}
C {lab_pin.sym} 1320 30 0 1 {name=l22 lab=IB_THA}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=PD}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MP5 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} 1580 30 0 1 {name=l26 lab=IB_THB}
C {lab_pin.sym} 1540 0 0 0 {name=l27 lab=PD}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 0 0 0 {name=MP6 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 lab=AVDD}
C {lab_pin.sym} 1840 30 0 1 {name=l30 lab=IB_MUX}
C {lab_pin.sym} 1800 0 0 0 {name=l31 lab=PD}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 0 0 0 {name=MP7 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l33 lab=AVDD}
C {lab_pin.sym} 2100 30 0 1 {name=l34 lab=IB_BUFP}
C {lab_pin.sym} 2060 0 0 0 {name=l35 lab=PD}
C {lab_pin.sym} 2100 0 0 1 {name=l36 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 0 0 0 {name=MP8 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 1 {name=l37 lab=AVDD}
C {lab_pin.sym} 2360 30 0 1 {name=l38 lab=IB_BUFN}
C {lab_pin.sym} 2320 0 0 0 {name=l39 lab=PD}
C {lab_pin.sym} 2360 0 0 1 {name=l40 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 0 0 0 {name=MPZP l=2u w=2.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=l400 lab=AVDD}
C {lab_pin.sym} 3420 30 0 1 {name=l401 lab=IB_PED}
C {lab_pin.sym} 3380 0 0 0 {name=l402 lab=PG}
C {lab_pin.sym} 3420 0 0 1 {name=l403 lab=AVDD}
T {IB_PED: a tenth of VREF's branch, 20 uA at 27 C, flat in temperature and scaling as 1/R like the gm, for its pedestal} 3360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3660 0 0 0 {name=MPZC l=2u w=5.26u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -30 0 1 {name=l404 lab=AVDD}
C {lab_pin.sym} 3680 30 0 1 {name=l405 lab=IB_PED}
C {lab_pin.sym} 3640 0 0 0 {name=l406 lab=PC}
C {lab_pin.sym} 3680 0 0 1 {name=l407 lab=AVDD}
C {sg13g2_pr/cap_cpara.sym} 2600 0 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l41 lab=PD}
C {lab_pin.sym} 2600 30 0 1 {name=l42 lab=VSS}
T {estimated wire load} 2580 50 0 0 0.2 0.2 {}
T {PTAT loop: the ota sets I_P so that Q1 and Q2 with R1 share one emitter voltage, I_P = V_T ln 8 / R1} -140 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MPA l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l43 lab=AVDD}
C {lab_pin.sym} 20 290 0 1 {name=l44 lab=E1}
C {lab_pin.sym} -20 260 0 0 {name=l45 lab=PG}
C {lab_pin.sym} 20 260 0 1 {name=l46 lab=AVDD}
T {10 uA, long channel for matching} -20 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 260 0 0 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l47 lab=AVDD}
C {lab_pin.sym} 280 290 0 1 {name=l48 lab=E2}
C {lab_pin.sym} 240 260 0 0 {name=l49 lab=PG}
C {lab_pin.sym} 280 260 0 1 {name=l50 lab=AVDD}
T {Q2 source} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 260 0 0 {name=MPP l=2u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l51 lab=AVDD}
C {lab_pin.sym} 540 290 0 1 {name=l52 lab=PG}
C {lab_pin.sym} 500 260 0 0 {name=l53 lab=PG}
C {lab_pin.sym} 540 260 0 1 {name=l54 lab=AVDD}
T {PTAT diode, 4 I_P keeps the PG pole high} 500 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 260 0 0 {name=MNP l=1u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l55 lab=PG}
C {lab_pin.sym} 800 290 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 760 260 0 0 {name=l57 lab=NGP}
C {lab_pin.sym} 800 260 0 1 {name=l58 lab=VSS}
T {4 I_P, about 1 past R1} 760 310 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 1040 260 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=1e-6 l=2e-6 m=1}
C {lab_pin.sym} 1060 230 0 1 {name=l59 lab=E1}
C {lab_pin.sym} 1060 290 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1020 260 0 0 {name=l61 lab=VSS}
T {one unit} 1020 310 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 1300 260 0 0 {name=Q2A model=pnpMPA spiceprefix=X w=1e-6 l=2e-6 m=1}
C {lab_pin.sym} 1320 230 0 1 {name=l62 lab=E2R}
C {lab_pin.sym} 1320 290 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1280 260 0 0 {name=l64 lab=VSS}
T {eight units} 1280 310 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 1560 260 0 0 {name=Q2B model=pnpMPA spiceprefix=X w=1e-6 l=2e-6 m=1}
C {lab_pin.sym} 1580 230 0 1 {name=l65 lab=E2R}
C {lab_pin.sym} 1580 290 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1540 260 0 0 {name=l67 lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 1820 260 0 0 {name=Q2C model=pnpMPA spiceprefix=X w=1e-6 l=2e-6 m=1}
C {lab_pin.sym} 1840 230 0 1 {name=l68 lab=E2R}
C {lab_pin.sym} 1840 290 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1800 260 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 2080 260 0 0 {name=Q2D model=pnpMPA spiceprefix=X w=1e-6 l=2e-6 m=1}
C {lab_pin.sym} 2100 230 0 1 {name=l71 lab=E2R}
C {lab_pin.sym} 2100 290 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 2060 260 0 0 {name=l73 lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 2340 260 0 0 {name=Q2E model=pnpMPA spiceprefix=X w=1e-6 l=2e-6 m=1}
C {lab_pin.sym} 2360 230 0 1 {name=l74 lab=E2R}
C {lab_pin.sym} 2360 290 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2320 260 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 2600 260 0 0 {name=Q2F model=pnpMPA spiceprefix=X w=1e-6 l=2e-6 m=1}
C {lab_pin.sym} 2620 230 0 1 {name=l77 lab=E2R}
C {lab_pin.sym} 2620 290 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 2580 260 0 0 {name=l79 lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 2860 260 0 0 {name=Q2G model=pnpMPA spiceprefix=X w=1e-6 l=2e-6 m=1}
C {lab_pin.sym} 2880 230 0 1 {name=l80 lab=E2R}
C {lab_pin.sym} 2880 290 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 2840 260 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 3120 260 0 0 {name=Q2H model=pnpMPA spiceprefix=X w=1e-6 l=2e-6 m=1}
C {lab_pin.sym} 3140 230 0 1 {name=l83 lab=E2R}
C {lab_pin.sym} 3140 290 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 3100 260 0 0 {name=l85 lab=VSS}
C {sg13g2_pr/rppd.sym} 3380 260 0 0 {name=R1 w=2e-6 l=43.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3380 230 0 1 {name=l86 lab=E2}
C {lab_pin.sym} 3380 290 0 1 {name=l87 lab=E2R}
T {5.7 k, I_P 10 uA at 27 C} 3360 310 0 0 0.2 0.2 {}
T {PTAT ota: VREF moves about 11 mV per mV of its offset, so pair and mirror are 156 um2 each} -140 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MPT1 l=2u w=8u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l88 lab=AVDD}
C {lab_pin.sym} 20 550 0 1 {name=l89 lab=T1}
C {lab_pin.sym} -20 520 0 0 {name=l90 lab=PD}
C {lab_pin.sym} 20 520 0 1 {name=l91 lab=AVDD}
T {tail 60 uA for slew and gm} -20 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 520 0 0 {name=MP1A l=3u w=52u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 1 {name=l92 lab=T1}
C {lab_pin.sym} 280 550 0 1 {name=l93 lab=D1A}
C {lab_pin.sym} 240 520 0 0 {name=l94 lab=E1}
C {lab_pin.sym} 280 520 0 1 {name=l95 lab=T1}
T {156 um2 for offset, short for gm} 240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 520 0 0 {name=MP1B l=3u w=52u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l96 lab=T1}
C {lab_pin.sym} 540 550 0 1 {name=l97 lab=NGP}
C {lab_pin.sym} 500 520 0 0 {name=l98 lab=E2}
C {lab_pin.sym} 540 520 0 1 {name=l99 lab=T1}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 520 0 0 {name=MN1A l=6u w=26u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 490 0 1 {name=l100 lab=D1A}
C {lab_pin.sym} 800 550 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 760 520 0 0 {name=l102 lab=D1A}
C {lab_pin.sym} 800 520 0 1 {name=l103 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 520 0 0 {name=MN1B l=6u w=26u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l104 lab=NGP}
C {lab_pin.sym} 1060 550 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1020 520 0 0 {name=l106 lab=D1A}
C {lab_pin.sym} 1060 520 0 1 {name=l107 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 520 0 0 {name=CC1 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 490 0 1 {name=l108 lab=NGPZ}
C {lab_pin.sym} 1300 550 0 1 {name=l109 lab=VSS}
T {0.85 pF with RZ1, 18 MHz} 1280 570 0 0 0.2 0.2 {}
T {start-up: while MNP carries nothing ST is high and MNS draws a few uA from the PTAT diode; MNP then pulls ST low} -140 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MPS l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l110 lab=AVDD}
C {lab_pin.sym} 20 810 0 1 {name=l111 lab=ST}
C {lab_pin.sym} -20 780 0 0 {name=l112 lab=PD}
C {lab_pin.sym} 20 780 0 1 {name=l113 lab=AVDD}
T {1.2 uA pull-up} -20 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 780 0 0 {name=MNST l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 750 0 1 {name=l114 lab=ST}
C {lab_pin.sym} 280 810 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 240 780 0 0 {name=l116 lab=NGP}
C {lab_pin.sym} 280 780 0 1 {name=l117 lab=VSS}
T {quarter copy of MNP} 240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 780 0 0 {name=MNS l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 750 0 1 {name=l118 lab=PG}
C {lab_pin.sym} 540 810 0 1 {name=l119 lab=SX}
C {lab_pin.sym} 500 780 0 0 {name=l120 lab=ST}
C {lab_pin.sym} 540 780 0 1 {name=l121 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 780 0 0 {name=MNSL l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 750 0 1 {name=l122 lab=SX}
C {lab_pin.sym} 800 810 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 760 780 0 0 {name=l124 lab=IBIAS}
C {lab_pin.sym} 800 780 0 1 {name=l125 lab=VSS}
T {limits the kick to about 2.5 uA} 760 830 0 0 0.2 0.2 {}
T {CTAT loop: F follows E1, I_C = V_EB / R3; a common-source MNC keeps the ota output one Vgs above VSS} -140 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MPT2 l=2u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l126 lab=AVDD}
C {lab_pin.sym} 20 1070 0 1 {name=l127 lab=T2}
C {lab_pin.sym} -20 1040 0 0 {name=l128 lab=PD}
C {lab_pin.sym} 20 1040 0 1 {name=l129 lab=AVDD}
T {tail 40 uA for slew and gm} -20 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1040 0 0 {name=MP2A l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1010 0 1 {name=l130 lab=T2}
C {lab_pin.sym} 280 1070 0 1 {name=l131 lab=D2A}
C {lab_pin.sym} 240 1040 0 0 {name=l132 lab=E1}
C {lab_pin.sym} 280 1040 0 1 {name=l133 lab=T2}
T {offset reaches VREF times 1.5} 240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1040 0 0 {name=MP2B l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1010 0 1 {name=l134 lab=T2}
C {lab_pin.sym} 540 1070 0 1 {name=l135 lab=NGC}
C {lab_pin.sym} 500 1040 0 0 {name=l136 lab=F}
C {lab_pin.sym} 540 1040 0 1 {name=l137 lab=T2}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1040 0 0 {name=MN2A l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1010 0 1 {name=l138 lab=D2A}
C {lab_pin.sym} 800 1070 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 760 1040 0 0 {name=l140 lab=D2A}
C {lab_pin.sym} 800 1040 0 1 {name=l141 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1040 0 0 {name=MN2B l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 1 {name=l142 lab=NGC}
C {lab_pin.sym} 1060 1070 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1020 1040 0 0 {name=l144 lab=D2A}
C {lab_pin.sym} 1060 1040 0 1 {name=l145 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 1040 0 0 {name=CC2 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 1 {name=l146 lab=NGCZ}
C {lab_pin.sym} 1300 1070 0 1 {name=l147 lab=VSS}
T {0.85 pF with RZ2, 14 MHz} 1280 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1040 0 0 {name=MNC l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1010 0 1 {name=l148 lab=PC}
C {lab_pin.sym} 1580 1070 0 1 {name=l149 lab=SC}
C {lab_pin.sym} 1540 1040 0 0 {name=l150 lab=NGC}
C {lab_pin.sym} 1580 1040 0 1 {name=l151 lab=VSS}
C {sg13g2_pr/rppd.sym} 1820 1040 0 0 {name=RS w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1010 0 1 {name=l152 lab=SC}
C {lab_pin.sym} 1820 1070 0 1 {name=l153 lab=VSS}
T {5 k at 4 I_C, cuts the loop gain past the ota} 1800 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1040 0 0 {name=MPC l=2u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1010 0 1 {name=l154 lab=AVDD}
C {lab_pin.sym} 2100 1070 0 1 {name=l155 lab=PC}
C {lab_pin.sym} 2060 1040 0 0 {name=l156 lab=PC}
C {lab_pin.sym} 2100 1040 0 1 {name=l157 lab=AVDD}
T {CTAT diode, 4 I_C} 2060 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 1040 0 0 {name=MPF l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 1010 0 1 {name=l158 lab=AVDD}
C {lab_pin.sym} 2360 1070 0 1 {name=l159 lab=F}
C {lab_pin.sym} 2320 1040 0 0 {name=l160 lab=PC}
C {lab_pin.sym} 2360 1040 0 1 {name=l161 lab=AVDD}
C {sg13g2_pr/rppd.sym} 2600 1040 0 0 {name=R3 w=1e-6 l=300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 1010 0 1 {name=l162 lab=F}
C {lab_pin.sym} 2600 1070 0 1 {name=l163 lab=VSS}
T {78 k, I_C 10 uA at 27 C} 2580 1090 0 0 0.2 0.2 {}
T {outputs: VREF = R4 (6.9 I_P + 13.2 I_C), flat near 27 C} -140 1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MPG l=2u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l164 lab=AVDD}
C {lab_pin.sym} 20 1330 0 1 {name=l165 lab=IB_GM}
C {lab_pin.sym} -20 1300 0 0 {name=l166 lab=PG}
C {lab_pin.sym} 20 1300 0 1 {name=l167 lab=AVDD}
T {2 I_P} -20 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1300 0 0 {name=MPVP l=2u w=2.75u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1270 0 1 {name=l172 lab=AVDD}
C {lab_pin.sym} 540 1330 0 1 {name=l173 lab=VREF}
C {lab_pin.sym} 500 1300 0 0 {name=l174 lab=PG}
C {lab_pin.sym} 540 1300 0 1 {name=l175 lab=AVDD}
T {PTAT share of VREF} 500 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1300 0 0 {name=MPVC l=2u w=5.26u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1270 0 1 {name=l176 lab=AVDD}
C {lab_pin.sym} 800 1330 0 1 {name=l177 lab=VREF}
C {lab_pin.sym} 760 1300 0 0 {name=l178 lab=PC}
C {lab_pin.sym} 800 1300 0 1 {name=l179 lab=AVDD}
T {CTAT share, widths set the zero TC} 760 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1300 0 0 {name=RREF w=2e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1270 0 1 {name=l188 lab=VREF}
C {lab_pin.sym} 1560 1330 0 1 {name=l189 lab=VSS}
T {R4, 9.5 k with 0.5 pF, 5 ns} 1540 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 1300 0 0 {name=CREF model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 1 {name=l190 lab=VREF}
C {lab_pin.sym} 1820 1330 0 1 {name=l191 lab=VSS}
C {sg13g2_pr/rppd.sym} 1560 520 0 0 {name=RZ1 w=1e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 490 0 1 {name=l192 lab=NGP}
C {lab_pin.sym} 1560 550 0 1 {name=l193 lab=NGPZ}
T {10 k, zero near the crossover} 1540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2860 1040 0 0 {name=RZ2 w=1e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2860 1010 0 1 {name=l194 lab=NGC}
C {lab_pin.sym} 2860 1070 0 1 {name=l195 lab=NGCZ}
T {10 k, zero near the crossover} 2840 1090 0 0 0.2 0.2 {}
