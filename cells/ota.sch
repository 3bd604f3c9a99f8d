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
C {iopin.sym} -400 400 0 0 {name=p11 lab=F1}
C {iopin.sym} -400 440 0 0 {name=p12 lab=F2}
T {SENSE_P and SENSE_N are tied to OUTP and OUTN one level up. The stability benches break the loop between them.} -400 500 0 0 0.2 0.2 {}
T {F1 and F2, the fold nodes, are brought out for the track-and-hold's clamp.} -400 540 0 0 0.2 0.2 {}
T {ota: npn input with tail-referred hv nmos collector cascodes, folded cascode from AVDD, class-AB output with floating control, resistive CMFB} -400 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {bias diode, 2 units of 10 uA} -20 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M11 l=1u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {pmos bias branch 20 uA} 280 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M12 l=1u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=PB}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=AVDD}
T {pmos bias diode, 10 uA units} 580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M26 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=PCAS}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {cascode gate branch 10 uA} 880 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=1e-6 l=137e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} 1200 30 0 1 {name=l18 lab=PR}
T {about 35 k, fold nodes 0.35 V below AVDD} 1180 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M13 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l19 lab=PR}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=PCAS}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=PCAS}
C {lab_pin.sym} 1520 0 0 1 {name=l22 lab=AVDD}
T {one unit of the fold cascode, same current density} 1480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M2 l=1u w=4u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=IB}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l26 lab=VSS}
T {input tail 200 uA} -20 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 260 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 280 260 0 0 {name=l28 lab=IB}
C {lab_pin.sym} 320 290 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 320 260 0 1 {name=l30 lab=VSS}
T {sinks the 10 uA of the shift branch, so the pair keeps 200 uA} 280 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 260 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 230 0 1 {name=l31 lab=C1}
C {lab_pin.sym} 580 260 0 0 {name=l32 lab=INP}
C {lab_pin.sym} 620 290 0 1 {name=l33 lab=E1}
C {lab_pin.sym} 620 260 0 1 {name=l34 lab=VSS}
T {100 uA, offset is auto-zeroed} 580 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 260 0 0 {name=R6 w=2e-6 l=2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 230 0 1 {name=l35 lab=E1}
C {lab_pin.sym} 900 290 0 1 {name=l36 lab=TAIL}
T {about 290 ohm. Degeneration raises the slew to 0.1 V/ns at the same GBW.} 880 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 260 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 230 0 1 {name=l37 lab=C2}
C {lab_pin.sym} 1180 260 0 0 {name=l38 lab=INN}
C {lab_pin.sym} 1220 290 0 1 {name=l39 lab=E2}
C {lab_pin.sym} 1220 260 0 1 {name=l40 lab=VSS}
T {100 uA, offset is auto-zeroed} 1180 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=R7 w=2e-6 l=2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 230 0 1 {name=l41 lab=E2}
C {lab_pin.sym} 1500 290 0 1 {name=l42 lab=TAIL}
T {emitter degeneration, about 290 ohm} 1480 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=M4 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l43 lab=AVDD}
C {lab_pin.sym} -20 520 0 0 {name=l44 lab=PB}
C {lab_pin.sym} 20 550 0 1 {name=l45 lab=G}
C {lab_pin.sym} 20 520 0 1 {name=l46 lab=AVDD}
T {shift current 10 uA. G sits 0.17 V below AVDD at ss, -40 C, 3.0 V.} -20 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 520 0 0 {name=M23 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l47 lab=G}
C {lab_pin.sym} 280 520 0 0 {name=l48 lab=G}
C {lab_pin.sym} 320 550 0 1 {name=l49 lab=S}
C {lab_pin.sym} 320 520 0 1 {name=l50 lab=VSS}
T {one unit of the collector cascode, at its current density} 280 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 520 0 0 {name=R8 w=1e-6 l=235e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 490 0 1 {name=l51 lab=S}
C {lab_pin.sym} 600 550 0 1 {name=l52 lab=TAIL}
T {about 60 k. Sets each input npn Vce near 0.6 V whatever the input common mode.} 580 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 520 0 0 {name=C11 model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 900 490 0 1 {name=l53 lab=G}
C {lab_pin.sym} 900 550 0 1 {name=l54 lab=TAIL}
T {0.34 pF, holds G on the tail through fast common-mode steps} 880 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=M24 l=0.45u w=2u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l55 lab=F1}
C {lab_pin.sym} 1180 520 0 0 {name=l56 lab=G}
C {lab_pin.sym} 1220 550 0 1 {name=l57 lab=C1}
C {lab_pin.sym} 1220 520 0 1 {name=l58 lab=VSS}
T {collector cascode, hv because its drain reaches AVDD} 1180 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 520 0 0 {name=M25 l=0.45u w=2u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 1 {name=l59 lab=F2}
C {lab_pin.sym} 1480 520 0 0 {name=l60 lab=G}
C {lab_pin.sym} 1520 550 0 1 {name=l61 lab=C2}
C {lab_pin.sym} 1520 520 0 1 {name=l62 lab=VSS}
T {collector cascode, hv because its drain reaches AVDD} 1480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=M5 l=0.5u w=10u ng=1 m=7 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l63 lab=AVDD}
C {lab_pin.sym} -20 780 0 0 {name=l64 lab=PC}
C {lab_pin.sym} 20 810 0 1 {name=l65 lab=F1}
C {lab_pin.sym} 20 780 0 1 {name=l66 lab=AVDD}
T {fold source 140 uA, all of it under CMFB} -20 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 780 0 0 {name=M6 l=0.5u w=10u ng=1 m=7 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=l67 lab=AVDD}
C {lab_pin.sym} 280 780 0 0 {name=l68 lab=PC}
C {lab_pin.sym} 320 810 0 1 {name=l69 lab=F2}
C {lab_pin.sym} 320 780 0 1 {name=l70 lab=AVDD}
T {fold source 140 uA, all of it under CMFB} 280 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 780 0 0 {name=M7 l=0.45u w=5u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l71 lab=F1}
C {lab_pin.sym} 580 780 0 0 {name=l72 lab=PCAS}
C {lab_pin.sym} 620 810 0 1 {name=l73 lab=A1}
C {lab_pin.sym} 620 780 0 1 {name=l74 lab=AVDD}
T {fold cascode 40 uA} 580 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 780 0 0 {name=M8 l=0.45u w=5u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l75 lab=F2}
C {lab_pin.sym} 880 780 0 0 {name=l76 lab=PCAS}
C {lab_pin.sym} 920 810 0 1 {name=l77 lab=A2}
C {lab_pin.sym} 920 780 0 1 {name=l78 lab=AVDD}
T {fold cascode 40 uA} 880 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 780 0 0 {name=M9 l=1u w=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l79 lab=B1}
C {lab_pin.sym} 1180 780 0 0 {name=l80 lab=IB}
C {lab_pin.sym} 1220 810 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1220 780 0 1 {name=l82 lab=VSS}
T {class-AB branch sink 40 uA} 1180 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 780 0 0 {name=M10 l=1u w=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 1 {name=l83 lab=B2}
C {lab_pin.sym} 1480 780 0 0 {name=l84 lab=IB}
C {lab_pin.sym} 1520 810 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1520 780 0 1 {name=l86 lab=VSS}
T {class-AB branch sink 40 uA} 1480 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=M27 l=0.45u w=5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l87 lab=A1}
C {lab_pin.sym} -20 1040 0 0 {name=l88 lab=PFB}
C {lab_pin.sym} 20 1070 0 1 {name=l89 lab=B1}
C {lab_pin.sym} 20 1040 0 1 {name=l90 lab=A1}
T {floating control, 20 uA} -20 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1040 0 0 {name=M28 l=0.45u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 1 {name=l91 lab=A1}
C {lab_pin.sym} 280 1040 0 0 {name=l92 lab=NFB}
C {lab_pin.sym} 320 1070 0 1 {name=l93 lab=B1}
C {lab_pin.sym} 320 1040 0 1 {name=l94 lab=VSS}
T {floating control, 20 uA} 280 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1040 0 0 {name=M29 l=0.45u w=5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l95 lab=A2}
C {lab_pin.sym} 580 1040 0 0 {name=l96 lab=PFB}
C {lab_pin.sym} 620 1070 0 1 {name=l97 lab=B2}
C {lab_pin.sym} 620 1040 0 1 {name=l98 lab=A2}
T {floating control, 20 uA} 580 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1040 0 0 {name=M30 l=0.45u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 1 {name=l99 lab=A2}
C {lab_pin.sym} 880 1040 0 0 {name=l100 lab=NFB}
C {lab_pin.sym} 920 1070 0 1 {name=l101 lab=B2}
C {lab_pin.sym} 920 1040 0 1 {name=l102 lab=VSS}
T {floating control, 20 uA} 880 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1040 0 0 {name=M31 l=0.45u w=5u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l103 lab=AVDD}
C {lab_pin.sym} 1180 1040 0 0 {name=l104 lab=PF1}
C {lab_pin.sym} 1220 1070 0 1 {name=l105 lab=PF1}
C {lab_pin.sym} 1220 1040 0 1 {name=l106 lab=AVDD}
T {output pmos replica at 20 uA, 3 units against 60} 1180 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1040 0 0 {name=M32 l=0.45u w=5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 1 {name=l107 lab=PF1}
C {lab_pin.sym} 1480 1040 0 0 {name=l108 lab=PFB}
C {lab_pin.sym} 1520 1070 0 1 {name=l109 lab=PFB}
C {lab_pin.sym} 1520 1040 0 1 {name=l110 lab=PF1}
T {replica of the floating pmos} 1480 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=M33 l=1u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l111 lab=PFB}
C {lab_pin.sym} -20 1300 0 0 {name=l112 lab=IB}
C {lab_pin.sym} 20 1330 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l114 lab=VSS}
T {20 uA} -20 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1300 0 0 {name=M34 l=1u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l115 lab=AVDD}
C {lab_pin.sym} 280 1300 0 0 {name=l116 lab=PB}
C {lab_pin.sym} 320 1330 0 1 {name=l117 lab=NFB}
C {lab_pin.sym} 320 1300 0 1 {name=l118 lab=AVDD}
T {20 uA} 280 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1300 0 0 {name=M35 l=0.45u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l119 lab=NFB}
C {lab_pin.sym} 580 1300 0 0 {name=l120 lab=NFB}
C {lab_pin.sym} 620 1330 0 1 {name=l121 lab=NF1}
C {lab_pin.sym} 620 1300 0 1 {name=l122 lab=VSS}
T {replica of the floating nmos} 580 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1300 0 0 {name=M36 l=0.45u w=4u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l123 lab=NF1}
C {lab_pin.sym} 880 1300 0 0 {name=l124 lab=NF1}
C {lab_pin.sym} 920 1330 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 920 1300 0 1 {name=l126 lab=VSS}
T {output nmos replica at 20 uA} 880 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1300 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 1 {name=l127 lab=F1}
C {lab_pin.sym} 1200 1330 0 1 {name=l128 lab=VSS}
T {wire} 1180 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1300 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 1270 0 1 {name=l129 lab=F2}
C {lab_pin.sym} 1500 1330 0 1 {name=l130 lab=VSS}
T {wire} 1480 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=M14 l=0.45u w=5u ng=1 m=60 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l131 lab=AVDD}
C {lab_pin.sym} -20 1560 0 0 {name=l132 lab=A1}
C {lab_pin.sym} 20 1590 0 1 {name=l133 lab=OUTP}
C {lab_pin.sym} 20 1560 0 1 {name=l134 lab=AVDD}
T {0.6 mA quiescent, for the output pole under the reset load at fast_hot} -20 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1560 0 0 {name=M15 l=0.45u w=5u ng=1 m=60 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 1 {name=l135 lab=AVDD}
C {lab_pin.sym} 280 1560 0 0 {name=l136 lab=A2}
C {lab_pin.sym} 320 1590 0 1 {name=l137 lab=OUTN}
C {lab_pin.sym} 320 1560 0 1 {name=l138 lab=AVDD}
T {0.6 mA quiescent, sources over 3 mA} 280 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1560 0 0 {name=M16 l=0.45u w=4u ng=1 m=60 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l139 lab=OUTP}
C {lab_pin.sym} 580 1560 0 0 {name=l140 lab=B1}
C {lab_pin.sym} 620 1590 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 620 1560 0 1 {name=l142 lab=VSS}
T {0.6 mA quiescent, sinks over 3 mA. Wide for the gm that the output pole needs.} 580 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1560 0 0 {name=M17 l=0.45u w=4u ng=1 m=60 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1530 0 1 {name=l143 lab=OUTN}
C {lab_pin.sym} 880 1560 0 0 {name=l144 lab=B2}
C {lab_pin.sym} 920 1590 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 920 1560 0 1 {name=l146 lab=VSS}
T {0.6 mA quiescent, sinks over 3 mA} 880 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1560 0 0 {name=C7 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1200 1530 0 1 {name=l147 lab=A1}
C {lab_pin.sym} 1200 1590 0 1 {name=l148 lab=VSS}
T {wire} 1180 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1560 0 0 {name=C8 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1500 1530 0 1 {name=l149 lab=A2}
C {lab_pin.sym} 1500 1590 0 1 {name=l150 lab=VSS}
T {wire} 1480 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1820 0 0 {name=C1 model=cap_cmim w=17.7u l=17.7u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1790 0 1 {name=l151 lab=A1}
C {lab_pin.sym} 0 1850 0 1 {name=l152 lab=Z1}
T {Miller 0.47 pF to each output gate, GBW about 310 MHz} -20 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1820 0 0 {name=C12 model=cap_cmim w=17.7u l=17.7u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1790 0 1 {name=l153 lab=B1}
C {lab_pin.sym} 300 1850 0 1 {name=l154 lab=Z1}
T {Miller 0.47 pF} 280 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1820 0 0 {name=C2 model=cap_cmim w=17.7u l=17.7u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1790 0 1 {name=l155 lab=A2}
C {lab_pin.sym} 600 1850 0 1 {name=l156 lab=Z2}
T {Miller 0.47 pF} 580 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1820 0 0 {name=C13 model=cap_cmim w=17.7u l=17.7u m=1 spiceprefix=X}
C {lab_pin.sym} 900 1790 0 1 {name=l157 lab=B2}
C {lab_pin.sym} 900 1850 0 1 {name=l158 lab=Z2}
T {Miller 0.47 pF} 880 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1820 0 0 {name=R2 w=2e-6 l=7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1790 0 1 {name=l159 lab=Z1}
C {lab_pin.sym} 1200 1850 0 1 {name=l160 lab=OUTP}
T {about 0.95 k. Larger helps the reset loop at fast_hot and hurts the lightly loaded hold loop at slow_cold.} 1180 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1820 0 0 {name=R3 w=2e-6 l=7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1790 0 1 {name=l161 lab=Z2}
C {lab_pin.sym} 1500 1850 0 1 {name=l162 lab=OUTN}
T {about 0.95 k} 1480 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=R4 w=1e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2050 0 1 {name=l163 lab=SENSE_P}
C {lab_pin.sym} 0 2110 0 1 {name=l164 lab=CMS}
T {CM sense 40 k} -20 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2080 0 0 {name=R5 w=1e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2050 0 1 {name=l165 lab=SENSE_N}
C {lab_pin.sym} 300 2110 0 1 {name=l166 lab=CMS}
T {CM sense 40 k} 280 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2080 0 0 {name=C3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2050 0 1 {name=l167 lab=SENSE_P}
C {lab_pin.sym} 600 2110 0 1 {name=l168 lab=CMS}
T {CM sense feed-forward} 580 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2080 0 0 {name=C4 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 900 2050 0 1 {name=l169 lab=SENSE_N}
C {lab_pin.sym} 900 2110 0 1 {name=l170 lab=CMS}
T {CM sense feed-forward} 880 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2080 0 0 {name=M18 l=1u w=4u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 1 {name=l171 lab=ETAIL}
C {lab_pin.sym} 1180 2080 0 0 {name=l172 lab=IB}
C {lab_pin.sym} 1220 2110 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 1220 2080 0 1 {name=l174 lab=VSS}
T {CMFB tail 80 uA} 1180 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2080 0 0 {name=M19 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2050 0 1 {name=l175 lab=PC}
C {lab_pin.sym} 1480 2080 0 0 {name=l176 lab=CMS}
C {lab_pin.sym} 1520 2110 0 1 {name=l177 lab=ETAIL}
C {lab_pin.sym} 1520 2080 0 1 {name=l178 lab=VSS}
T {CMFB pair, 2 um long to keep the CM crossover low} 1480 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2340 0 0 {name=M20 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l179 lab=PD}
C {lab_pin.sym} -20 2340 0 0 {name=l180 lab=VCM}
C {lab_pin.sym} 20 2370 0 1 {name=l181 lab=ETAIL}
C {lab_pin.sym} 20 2340 0 1 {name=l182 lab=VSS}
T {CMFB pair} -20 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2340 0 0 {name=M21 l=0.5u w=10u ng=2 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2310 0 1 {name=l183 lab=AVDD}
C {lab_pin.sym} 280 2340 0 0 {name=l184 lab=PC}
C {lab_pin.sym} 320 2370 0 1 {name=l185 lab=PC}
C {lab_pin.sym} 320 2340 0 1 {name=l186 lab=AVDD}
T {CMFB diode, 3.5 times to each fold} 280 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2340 0 0 {name=M22 l=0.5u w=10u ng=2 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2310 0 1 {name=l187 lab=AVDD}
C {lab_pin.sym} 580 2340 0 0 {name=l188 lab=PD}
C {lab_pin.sym} 620 2370 0 1 {name=l189 lab=PD}
C {lab_pin.sym} 620 2340 0 1 {name=l190 lab=AVDD}
T {balances the CMFB pair} 580 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 2340 0 0 {name=C14 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 900 2310 0 1 {name=l191 lab=B1}
C {lab_pin.sym} 900 2370 0 1 {name=l192 lab=VSS}
T {wire} 880 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2340 0 0 {name=C15 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1200 2310 0 1 {name=l193 lab=B2}
C {lab_pin.sym} 1200 2370 0 1 {name=l194 lab=VSS}
T {wire} 1180 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2340 0 0 {name=C9 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1500 2310 0 1 {name=l195 lab=OUTP}
C {lab_pin.sym} 1500 2370 0 1 {name=l196 lab=VSS}
T {wire} 1480 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=C10 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 2570 0 1 {name=l197 lab=OUTN}
C {lab_pin.sym} 0 2630 0 1 {name=l198 lab=VSS}
T {wire} -20 2660 0 0 0.2 0.2 {}
