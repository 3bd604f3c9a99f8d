v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 240 0 0 {name=p7 lab=VCM}
C {ipin.sym} -400 280 0 0 {name=p8 lab=IB}
C {ipin.sym} -400 320 0 0 {name=p9 lab=SENSE_P}
C {ipin.sym} -400 360 0 0 {name=p10 lab=SENSE_N}
T {SENSE_P and SENSE_N are tied to OUTP and OUTN one level up. The stability benches break the loop between them.} -400 400 0 0 0.2 0.2 {}
T {ota: folded cascode, degenerated npn input, Miller output, resistive CMFB} -400 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {bias diode, 2 units of 10 uA} -20 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2 l=1u w=4u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {input tail 200 uA} 280 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=F1}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=E1}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {100 uA, offset is auto-zeroed} 580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -260 0 0 {name=R6 w=2e-6 l=2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -290 0 1 {name=l119 lab=E1}
C {lab_pin.sym} 600 -230 0 1 {name=l120 lab=TAIL}
T {about 290 ohm. Degeneration raises the slew to 0.1 V/ns at the same GBW.} 580 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=F2}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=E2}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {100 uA, offset is auto-zeroed} 880 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -260 0 0 {name=R7 w=2e-6 l=2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -290 0 1 {name=l121 lab=E2}
C {lab_pin.sym} 900 -230 0 1 {name=l122 lab=TAIL}
T {emitter degeneration, about 290 ohm} 880 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M5 l=0.5u w=10u ng=2 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=PC}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=F1}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=AVDD}
T {fold source 200 uA, all of it under CMFB so a low output recovers} 1180 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M6 l=0.5u w=10u ng=2 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=AVDD}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=PC}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=F2}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=AVDD}
T {fold source 200 uA, all of it under CMFB so a low output recovers} 1480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M7 l=0.45u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 lab=F1}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=PCAS}
C {lab_pin.sym} 1820 30 0 1 {name=l27 lab=X1}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=F1}
T {cascode 100 uA, narrow to keep the fold-node capacitance low} 1780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=M8 l=0.45u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=F2}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=PCAS}
C {lab_pin.sym} 2120 30 0 1 {name=l31 lab=X2}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=F2}
T {cascode 100 uA, narrow to keep the fold-node capacitance low} 2080 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M9 l=1u w=4u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=X1}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 20 290 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l36 lab=VSS}
T {first-stage sink 100 uA} -20 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 260 0 0 {name=M10 l=1u w=4u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l37 lab=X2}
C {lab_pin.sym} 280 260 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 320 290 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 320 260 0 1 {name=l40 lab=VSS}
T {first-stage sink 100 uA} 280 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 260 0 0 {name=M11 l=1u w=4u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l41 lab=PB}
C {lab_pin.sym} 580 260 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 620 290 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 620 260 0 1 {name=l44 lab=VSS}
T {pmos bias branch 50 uA} 580 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 260 0 0 {name=M12 l=1u w=20u ng=2 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l45 lab=AVDD}
C {lab_pin.sym} 880 260 0 0 {name=l46 lab=PB}
C {lab_pin.sym} 920 290 0 1 {name=l47 lab=PB}
C {lab_pin.sym} 920 260 0 1 {name=l48 lab=AVDD}
T {pmos bias diode} 880 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 260 0 0 {name=M13 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l49 lab=AVDD}
C {lab_pin.sym} 1180 260 0 0 {name=l50 lab=PB}
C {lab_pin.sym} 1220 290 0 1 {name=l51 lab=PCAS}
C {lab_pin.sym} 1220 260 0 1 {name=l52 lab=AVDD}
T {25 uA into the cascode gate resistor} 1180 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=R1 w=1e-6 l=180e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 230 0 1 {name=l53 lab=PCAS}
C {lab_pin.sym} 1500 290 0 1 {name=l54 lab=VSS}
T {about 46 k, sets the fold nodes near 2.2 V} 1480 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 260 0 0 {name=M14 l=1u w=20u ng=2 m=22 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l55 lab=AVDD}
C {lab_pin.sym} 1780 260 0 0 {name=l56 lab=PB}
C {lab_pin.sym} 1820 290 0 1 {name=l57 lab=OUTP}
C {lab_pin.sym} 1820 260 0 1 {name=l58 lab=AVDD}
T {output source 0.6 mA, the most it can source into C_F} 1780 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 260 0 0 {name=M15 l=1u w=20u ng=2 m=22 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l59 lab=AVDD}
C {lab_pin.sym} 2080 260 0 0 {name=l60 lab=PB}
C {lab_pin.sym} 2120 290 0 1 {name=l61 lab=OUTN}
C {lab_pin.sym} 2120 260 0 1 {name=l62 lab=AVDD}
T {output source 0.6 mA, the most it can source into C_F} 2080 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M16 l=0.45u w=100u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l63 lab=OUTP}
C {lab_pin.sym} -20 520 0 0 {name=l64 lab=X1}
C {lab_pin.sym} 20 550 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l66 lab=VSS}
T {output gm 5.5 mS, X near 0.8 V} -20 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 520 0 0 {name=M17 l=0.45u w=100u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l67 lab=OUTN}
C {lab_pin.sym} 280 520 0 0 {name=l68 lab=X2}
C {lab_pin.sym} 320 550 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 320 520 0 1 {name=l70 lab=VSS}
T {output gm 5.5 mS, X near 0.8 V} 280 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 520 0 0 {name=C1 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 600 490 0 1 {name=l71 lab=X1}
C {lab_pin.sym} 600 550 0 1 {name=l72 lab=Z1}
T {Miller cap 0.94 pF, GBW about 310 MHz} 580 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 520 0 0 {name=C2 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 900 490 0 1 {name=l73 lab=X2}
C {lab_pin.sym} 900 550 0 1 {name=l74 lab=Z2}
T {Miller cap 0.94 pF, GBW about 310 MHz} 880 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 520 0 0 {name=R2 w=2e-6 l=5.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 490 0 1 {name=l75 lab=Z1}
C {lab_pin.sym} 1200 550 0 1 {name=l76 lab=OUTP}
T {about 740 ohm. A larger value gains reset-loop margin but slows the hold settling through its doublet.} 1180 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 520 0 0 {name=R3 w=2e-6 l=5.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 490 0 1 {name=l77 lab=Z2}
C {lab_pin.sym} 1500 550 0 1 {name=l78 lab=OUTN}
T {about 740 ohm. A larger value gains reset-loop margin but slows the hold settling through its doublet.} 1480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 520 0 0 {name=R4 w=1e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 490 0 1 {name=l79 lab=SENSE_P}
C {lab_pin.sym} 1800 550 0 1 {name=l80 lab=CMS}
T {CM sense 40 k} 1780 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 520 0 0 {name=R5 w=1e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 490 0 1 {name=l81 lab=SENSE_N}
C {lab_pin.sym} 2100 550 0 1 {name=l82 lab=CMS}
T {CM sense 40 k} 2080 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=C3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l83 lab=SENSE_P}
C {lab_pin.sym} 0 810 0 1 {name=l84 lab=CMS}
T {CM sense feed-forward} -20 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 780 0 0 {name=C4 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 300 750 0 1 {name=l85 lab=SENSE_N}
C {lab_pin.sym} 300 810 0 1 {name=l86 lab=CMS}
T {CM sense feed-forward} 280 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 780 0 0 {name=M18 l=1u w=4u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l87 lab=ETAIL}
C {lab_pin.sym} 580 780 0 0 {name=l88 lab=IB}
C {lab_pin.sym} 620 810 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 620 780 0 1 {name=l90 lab=VSS}
T {CMFB tail 100 uA, keeps the PC pole well above the CM crossover} 580 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 780 0 0 {name=M19 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l91 lab=PC}
C {lab_pin.sym} 880 780 0 0 {name=l92 lab=CMS}
C {lab_pin.sym} 920 810 0 1 {name=l93 lab=ETAIL}
C {lab_pin.sym} 920 780 0 1 {name=l94 lab=VSS}
T {CMFB pair, 2 um long to keep the CM crossover low. A narrower pair starves its tail and moves the output CM.} 880 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 780 0 0 {name=M20 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l95 lab=PD}
C {lab_pin.sym} 1180 780 0 0 {name=l96 lab=VCM}
C {lab_pin.sym} 1220 810 0 1 {name=l97 lab=ETAIL}
C {lab_pin.sym} 1220 780 0 1 {name=l98 lab=VSS}
T {CMFB pair} 1180 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 780 0 0 {name=M21 l=0.5u w=10u ng=2 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 1 {name=l99 lab=AVDD}
C {lab_pin.sym} 1480 780 0 0 {name=l100 lab=PC}
C {lab_pin.sym} 1520 810 0 1 {name=l101 lab=PC}
C {lab_pin.sym} 1520 780 0 1 {name=l102 lab=AVDD}
T {CMFB diode, 4x to each fold} 1480 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 780 0 0 {name=M22 l=0.5u w=10u ng=2 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 750 0 1 {name=l103 lab=AVDD}
C {lab_pin.sym} 1780 780 0 0 {name=l104 lab=PD}
C {lab_pin.sym} 1820 810 0 1 {name=l105 lab=PD}
C {lab_pin.sym} 1820 780 0 1 {name=l106 lab=AVDD}
T {balances the CMFB pair} 1780 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 780 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 750 0 1 {name=l107 lab=F1}
C {lab_pin.sym} 2100 810 0 1 {name=l108 lab=VSS}
T {wire} 2080 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1010 0 1 {name=l109 lab=F2}
C {lab_pin.sym} 0 1070 0 1 {name=l110 lab=VSS}
T {wire} -20 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1040 0 0 {name=C7 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 300 1010 0 1 {name=l111 lab=X1}
C {lab_pin.sym} 300 1070 0 1 {name=l112 lab=VSS}
T {wire} 280 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1040 0 0 {name=C8 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 600 1010 0 1 {name=l113 lab=X2}
C {lab_pin.sym} 600 1070 0 1 {name=l114 lab=VSS}
T {wire} 580 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1040 0 0 {name=C9 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 900 1010 0 1 {name=l115 lab=OUTP}
C {lab_pin.sym} 900 1070 0 1 {name=l116 lab=VSS}
T {wire} 880 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1040 0 0 {name=C10 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 1010 0 1 {name=l117 lab=OUTN}
C {lab_pin.sym} 1200 1070 0 1 {name=l118 lab=VSS}
T {wire} 1180 1100 0 0 0.2 0.2 {}
