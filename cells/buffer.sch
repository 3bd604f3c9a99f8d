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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input diode} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 220 -270 0 1 {name=l11 lab=PB}
C {lab_pin.sym} 220 -300 0 1 {name=l12 lab=AVDD}
T {pmos bias diode, 20 uA} 240 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=M4 l=2u w=10u ng=2 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 680 400 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 720 430 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 720 400 0 1 {name=l16 lab=VSS}
T {120 uA tail for about 150 MHz} 740 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=M5 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l17 lab=D1}
C {lab_pin.sym} 580 100 0 0 {name=l18 lab=OUT}
C {lab_pin.sym} 620 130 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 620 100 0 1 {name=l20 lab=VSS}
T {wide pair keeps the sources above 0.2 V at 0.95 V in} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=M6 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l21 lab=GP}
C {lab_pin.sym} 780 100 0 0 {name=l22 lab=IN}
C {lab_pin.sym} 820 130 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 820 100 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=M7 l=1u w=4u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=D1}
C {lab_pin.sym} 620 -170 0 1 {name=l27 lab=D1}
C {lab_pin.sym} 620 -200 0 1 {name=l28 lab=AVDD}
T {mirror load at the level of the pull-up gate} 640 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=M8 l=1u w=4u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l29 lab=AVDD}
C {lab_pin.sym} 780 -200 0 0 {name=l30 lab=D1}
C {lab_pin.sym} 820 -170 0 1 {name=l31 lab=GP}
C {lab_pin.sym} 820 -200 0 1 {name=l32 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=M9 l=1u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l33 lab=AVDD}
C {lab_pin.sym} 980 -300 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 1020 -270 0 1 {name=l35 lab=GP}
C {lab_pin.sym} 1020 -300 0 1 {name=l36 lab=AVDD}
T {40 uA through the floating pair} 1040 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M10 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l37 lab=GP}
C {lab_pin.sym} 980 0 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 1020 30 0 1 {name=l39 lab=G1}
C {lab_pin.sym} 1020 0 0 1 {name=l40 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M11 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 lab=GP}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 1220 30 0 1 {name=l43 lab=G1}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=M12 l=2u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l45 lab=G1}
C {lab_pin.sym} 980 300 0 0 {name=l46 lab=IB}
C {lab_pin.sym} 1020 330 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=l48 lab=VSS}
T {40 uA back out of G1} 1040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=M13 l=0.45u w=10u ng=10 m=30 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l49 lab=AVDD}
C {lab_pin.sym} 1480 -300 0 0 {name=l50 lab=GP}
C {lab_pin.sym} 1520 -270 0 1 {name=l51 lab=OUT}
C {lab_pin.sym} 1520 -300 0 1 {name=l52 lab=AVDD}
T {pull-up, 0.8 mA idle} 1540 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=M14 l=0.45u w=10u ng=4 m=12 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l53 lab=OUT}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=G1}
C {lab_pin.sym} 1520 330 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l56 lab=VSS}
T {pull-down, 0.8 mA idle} 1540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=M15 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l57 lab=AVDD}
C {lab_pin.sym} 1780 -300 0 0 {name=l58 lab=PB}
C {lab_pin.sym} 1820 -270 0 1 {name=l59 lab=VBN}
C {lab_pin.sym} 1820 -300 0 1 {name=l60 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M16 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l61 lab=VBN}
C {lab_pin.sym} 1780 0 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 1820 30 0 1 {name=l63 lab=NB}
C {lab_pin.sym} 1820 0 0 1 {name=l64 lab=VSS}
T {replica of M11} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=M17 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l65 lab=NB}
C {lab_pin.sym} 1780 300 0 0 {name=l66 lab=NB}
C {lab_pin.sym} 1820 330 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1820 300 0 1 {name=l68 lab=VSS}
T {M14 at 1/40} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -300 0 0 {name=M18 l=0.45u w=7.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l69 lab=AVDD}
C {lab_pin.sym} 2080 -300 0 0 {name=l70 lab=PP}
C {lab_pin.sym} 2120 -270 0 1 {name=l71 lab=PP}
C {lab_pin.sym} 2120 -300 0 1 {name=l72 lab=AVDD}
T {M13 at 1/40} 2140 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=M19 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l73 lab=PP}
C {lab_pin.sym} 2080 0 0 0 {name=l74 lab=VBP}
C {lab_pin.sym} 2120 30 0 1 {name=l75 lab=VBP}
C {lab_pin.sym} 2120 0 0 1 {name=l76 lab=AVDD}
T {replica of M10} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=M20 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l77 lab=VBP}
C {lab_pin.sym} 2080 300 0 0 {name=l78 lab=IB}
C {lab_pin.sym} 2120 330 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2120 300 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C1 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l81 lab=OUT}
C {lab_pin.sym} 2400 30 0 1 {name=l82 lab=Z1}
C {sg13g2_pr/cap_cmim.sym} 2500 0 0 0 {name=C2 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 1 {name=l83 lab=OUT}
C {lab_pin.sym} 2500 30 0 1 {name=l84 lab=Z2}
T {0.7 pF each into 5 pF} 2400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=R1 w=1e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 170 0 1 {name=l93 lab=Z1}
C {lab_pin.sym} 2400 230 0 1 {name=l94 lab=G1}
C {sg13g2_pr/rppd.sym} 2500 200 0 0 {name=R2 w=1e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 170 0 1 {name=l95 lab=Z2}
C {lab_pin.sym} 2500 230 0 1 {name=l96 lab=GP}
T {about 1 kohm in series with each Miller cap, moves the zero into the left half plane} 2400 260 0 0 0.2 0.2 {}
T {estimated wire loads} 2700 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 0 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 1 {name=l85 lab=OUT}
C {lab_pin.sym} 2700 30 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 0 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l87 lab=G1}
C {lab_pin.sym} 2800 30 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2900 0 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 1 {name=l89 lab=GP}
C {lab_pin.sym} 2900 30 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3000 0 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 1 {name=l91 lab=IN}
C {lab_pin.sym} 3000 30 0 1 {name=l92 lab=VSS}
