v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 20 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 40 0 0 {name=p3 lab=AP}
C {ipin.sym} -400 60 0 0 {name=p4 lab=AN}
C {ipin.sym} -400 80 0 0 {name=p5 lab=BP}
C {ipin.sym} -400 100 0 0 {name=p6 lab=BN}
C {iopin.sym} -400 120 0 0 {name=p7 lab=FP}
C {iopin.sym} -400 140 0 0 {name=p8 lab=FN}
C {iopin.sym} -400 160 0 0 {name=p9 lab=TA}
C {iopin.sym} -400 180 0 0 {name=p10 lab=TB}
C {iopin.sym} -400 200 0 0 {name=p11 lab=SAP}
C {iopin.sym} -400 220 0 0 {name=p12 lab=SAN}
C {iopin.sym} -400 240 0 0 {name=p13 lab=SBP}
C {iopin.sym} -400 260 0 0 {name=p14 lab=SBN}
T {pair A: 16 unit npn13G2 a side, repeated for matching} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QAP0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=FN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=AP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=EAP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 120 0 0 0 {name=QAP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 -30 0 1 {name=l5 lab=FN}
C {lab_pin.sym} 100 0 0 0 {name=l6 lab=AP}
C {lab_pin.sym} 140 30 0 1 {name=l7 lab=EAP}
C {lab_pin.sym} 140 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=QAP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 -30 0 1 {name=l9 lab=FN}
C {lab_pin.sym} 220 0 0 0 {name=l10 lab=AP}
C {lab_pin.sym} 260 30 0 1 {name=l11 lab=EAP}
C {lab_pin.sym} 260 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=QAP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 -30 0 1 {name=l13 lab=FN}
C {lab_pin.sym} 340 0 0 0 {name=l14 lab=AP}
C {lab_pin.sym} 380 30 0 1 {name=l15 lab=EAP}
C {lab_pin.sym} 380 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=QAP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 -30 0 1 {name=l17 lab=FN}
C {lab_pin.sym} 460 0 0 0 {name=l18 lab=AP}
C {lab_pin.sym} 500 30 0 1 {name=l19 lab=EAP}
C {lab_pin.sym} 500 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QAP5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=FN}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=AP}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=EAP}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=QAP6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 -30 0 1 {name=l25 lab=FN}
C {lab_pin.sym} 700 0 0 0 {name=l26 lab=AP}
C {lab_pin.sym} 740 30 0 1 {name=l27 lab=EAP}
C {lab_pin.sym} 740 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=QAP7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 -30 0 1 {name=l29 lab=FN}
C {lab_pin.sym} 820 0 0 0 {name=l30 lab=AP}
C {lab_pin.sym} 860 30 0 1 {name=l31 lab=EAP}
C {lab_pin.sym} 860 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=QAP8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 -30 0 1 {name=l33 lab=FN}
C {lab_pin.sym} 940 0 0 0 {name=l34 lab=AP}
C {lab_pin.sym} 980 30 0 1 {name=l35 lab=EAP}
C {lab_pin.sym} 980 0 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1080 0 0 0 {name=QAP9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l37 lab=FN}
C {lab_pin.sym} 1060 0 0 0 {name=l38 lab=AP}
C {lab_pin.sym} 1100 30 0 1 {name=l39 lab=EAP}
C {lab_pin.sym} 1100 0 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QAP10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 lab=FN}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=AP}
C {lab_pin.sym} 1220 30 0 1 {name=l43 lab=EAP}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1320 0 0 0 {name=QAP11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340 -30 0 1 {name=l45 lab=FN}
C {lab_pin.sym} 1300 0 0 0 {name=l46 lab=AP}
C {lab_pin.sym} 1340 30 0 1 {name=l47 lab=EAP}
C {lab_pin.sym} 1340 0 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 0 0 0 {name=QAP12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 -30 0 1 {name=l49 lab=FN}
C {lab_pin.sym} 1420 0 0 0 {name=l50 lab=AP}
C {lab_pin.sym} 1460 30 0 1 {name=l51 lab=EAP}
C {lab_pin.sym} 1460 0 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1560 0 0 0 {name=QAP13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 -30 0 1 {name=l53 lab=FN}
C {lab_pin.sym} 1540 0 0 0 {name=l54 lab=AP}
C {lab_pin.sym} 1580 30 0 1 {name=l55 lab=EAP}
C {lab_pin.sym} 1580 0 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 0 0 0 {name=QAP14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 -30 0 1 {name=l57 lab=FN}
C {lab_pin.sym} 1660 0 0 0 {name=l58 lab=AP}
C {lab_pin.sym} 1700 30 0 1 {name=l59 lab=EAP}
C {lab_pin.sym} 1700 0 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QAP15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 1 {name=l61 lab=FN}
C {lab_pin.sym} 1780 0 0 0 {name=l62 lab=AP}
C {lab_pin.sym} 1820 30 0 1 {name=l63 lab=EAP}
C {lab_pin.sym} 1820 0 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QAN0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 1 {name=l65 lab=FP}
C {lab_pin.sym} -20 200 0 0 {name=l66 lab=AN}
C {lab_pin.sym} 20 230 0 1 {name=l67 lab=EAN}
C {lab_pin.sym} 20 200 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 120 200 0 0 {name=QAN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 170 0 1 {name=l69 lab=FP}
C {lab_pin.sym} 100 200 0 0 {name=l70 lab=AN}
C {lab_pin.sym} 140 230 0 1 {name=l71 lab=EAN}
C {lab_pin.sym} 140 200 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 200 0 0 {name=QAN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 170 0 1 {name=l73 lab=FP}
C {lab_pin.sym} 220 200 0 0 {name=l74 lab=AN}
C {lab_pin.sym} 260 230 0 1 {name=l75 lab=EAN}
C {lab_pin.sym} 260 200 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 360 200 0 0 {name=QAN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 170 0 1 {name=l77 lab=FP}
C {lab_pin.sym} 340 200 0 0 {name=l78 lab=AN}
C {lab_pin.sym} 380 230 0 1 {name=l79 lab=EAN}
C {lab_pin.sym} 380 200 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 200 0 0 {name=QAN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 170 0 1 {name=l81 lab=FP}
C {lab_pin.sym} 460 200 0 0 {name=l82 lab=AN}
C {lab_pin.sym} 500 230 0 1 {name=l83 lab=EAN}
C {lab_pin.sym} 500 200 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=QAN5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 170 0 1 {name=l85 lab=FP}
C {lab_pin.sym} 580 200 0 0 {name=l86 lab=AN}
C {lab_pin.sym} 620 230 0 1 {name=l87 lab=EAN}
C {lab_pin.sym} 620 200 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 200 0 0 {name=QAN6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 170 0 1 {name=l89 lab=FP}
C {lab_pin.sym} 700 200 0 0 {name=l90 lab=AN}
C {lab_pin.sym} 740 230 0 1 {name=l91 lab=EAN}
C {lab_pin.sym} 740 200 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 840 200 0 0 {name=QAN7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 170 0 1 {name=l93 lab=FP}
C {lab_pin.sym} 820 200 0 0 {name=l94 lab=AN}
C {lab_pin.sym} 860 230 0 1 {name=l95 lab=EAN}
C {lab_pin.sym} 860 200 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 200 0 0 {name=QAN8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 170 0 1 {name=l97 lab=FP}
C {lab_pin.sym} 940 200 0 0 {name=l98 lab=AN}
C {lab_pin.sym} 980 230 0 1 {name=l99 lab=EAN}
C {lab_pin.sym} 980 200 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1080 200 0 0 {name=QAN9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 170 0 1 {name=l101 lab=FP}
C {lab_pin.sym} 1060 200 0 0 {name=l102 lab=AN}
C {lab_pin.sym} 1100 230 0 1 {name=l103 lab=EAN}
C {lab_pin.sym} 1100 200 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=QAN10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 170 0 1 {name=l105 lab=FP}
C {lab_pin.sym} 1180 200 0 0 {name=l106 lab=AN}
C {lab_pin.sym} 1220 230 0 1 {name=l107 lab=EAN}
C {lab_pin.sym} 1220 200 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1320 200 0 0 {name=QAN11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340 170 0 1 {name=l109 lab=FP}
C {lab_pin.sym} 1300 200 0 0 {name=l110 lab=AN}
C {lab_pin.sym} 1340 230 0 1 {name=l111 lab=EAN}
C {lab_pin.sym} 1340 200 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 200 0 0 {name=QAN12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 170 0 1 {name=l113 lab=FP}
C {lab_pin.sym} 1420 200 0 0 {name=l114 lab=AN}
C {lab_pin.sym} 1460 230 0 1 {name=l115 lab=EAN}
C {lab_pin.sym} 1460 200 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1560 200 0 0 {name=QAN13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 170 0 1 {name=l117 lab=FP}
C {lab_pin.sym} 1540 200 0 0 {name=l118 lab=AN}
C {lab_pin.sym} 1580 230 0 1 {name=l119 lab=EAN}
C {lab_pin.sym} 1580 200 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 200 0 0 {name=QAN14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 170 0 1 {name=l121 lab=FP}
C {lab_pin.sym} 1660 200 0 0 {name=l122 lab=AN}
C {lab_pin.sym} 1700 230 0 1 {name=l123 lab=EAN}
C {lab_pin.sym} 1700 200 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 200 0 0 {name=QAN15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 170 0 1 {name=l125 lab=FP}
C {lab_pin.sym} 1780 200 0 0 {name=l126 lab=AN}
C {lab_pin.sym} 1820 230 0 1 {name=l127 lab=EAN}
C {lab_pin.sym} 1820 200 0 1 {name=l128 lab=VSS}
T {R_E 1 kohm, 4 um wide for matching} 2000 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RAP w=4e-6 l=15.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l129 lab=EAP}
C {lab_pin.sym} 2000 30 0 1 {name=l130 lab=TA}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RAN w=4e-6 l=15.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l131 lab=EAN}
C {lab_pin.sym} 2100 30 0 1 {name=l132 lab=TA}
T {compensation: each emitter steers current into the opposite emitter; RAC is the knob} 2300 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 0 0 0 {name=MAP l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l133 lab=SAP}
C {lab_pin.sym} 2280 0 0 0 {name=l134 lab=EAN}
C {lab_pin.sym} 2320 30 0 1 {name=l135 lab=EAP}
C {lab_pin.sym} 2320 0 0 1 {name=l136 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2450 0 0 0 {name=MAN l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 -30 0 1 {name=l137 lab=SAN}
C {lab_pin.sym} 2430 0 0 0 {name=l138 lab=EAP}
C {lab_pin.sym} 2470 30 0 1 {name=l139 lab=EAN}
C {lab_pin.sym} 2470 0 0 1 {name=l140 lab=AVDD}
T {5 kohm sets the right compensation for mux and buffer at tt} 2300 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 0 0 0 {name=RAC w=2e-6 l=38.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -30 0 1 {name=l141 lab=SAP}
C {lab_pin.sym} 2600 30 0 1 {name=l142 lab=SAN}
T {dummies of pair A: 4 x Nx=4 a side, collectors crossed} 0 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 500 0 0 {name=DAP0 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 470 0 1 {name=l143 lab=FP}
C {lab_pin.sym} -20 500 0 0 {name=l144 lab=AP}
C {lab_pin.sym} 20 530 0 1 {name=l145 lab=XA}
C {lab_pin.sym} 20 500 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 120 500 0 0 {name=DAP1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 140 470 0 1 {name=l147 lab=FP}
C {lab_pin.sym} 100 500 0 0 {name=l148 lab=AP}
C {lab_pin.sym} 140 530 0 1 {name=l149 lab=XA}
C {lab_pin.sym} 140 500 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 500 0 0 {name=DAP2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 260 470 0 1 {name=l151 lab=FP}
C {lab_pin.sym} 220 500 0 0 {name=l152 lab=AP}
C {lab_pin.sym} 260 530 0 1 {name=l153 lab=XA}
C {lab_pin.sym} 260 500 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 360 500 0 0 {name=DAP3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 380 470 0 1 {name=l155 lab=FP}
C {lab_pin.sym} 340 500 0 0 {name=l156 lab=AP}
C {lab_pin.sym} 380 530 0 1 {name=l157 lab=XA}
C {lab_pin.sym} 380 500 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 650 0 0 {name=DAN0 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 620 0 1 {name=l159 lab=FN}
C {lab_pin.sym} -20 650 0 0 {name=l160 lab=AN}
C {lab_pin.sym} 20 680 0 1 {name=l161 lab=XA}
C {lab_pin.sym} 20 650 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 120 650 0 0 {name=DAN1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 140 620 0 1 {name=l163 lab=FN}
C {lab_pin.sym} 100 650 0 0 {name=l164 lab=AN}
C {lab_pin.sym} 140 680 0 1 {name=l165 lab=XA}
C {lab_pin.sym} 140 650 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 650 0 0 {name=DAN2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 260 620 0 1 {name=l167 lab=FN}
C {lab_pin.sym} 220 650 0 0 {name=l168 lab=AN}
C {lab_pin.sym} 260 680 0 1 {name=l169 lab=XA}
C {lab_pin.sym} 260 650 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 360 650 0 0 {name=DAN3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 380 620 0 1 {name=l171 lab=FN}
C {lab_pin.sym} 340 650 0 0 {name=l172 lab=AN}
C {lab_pin.sym} 380 680 0 1 {name=l173 lab=XA}
C {lab_pin.sym} 380 650 0 1 {name=l174 lab=VSS}
T {pair B: 16 unit npn13G2 a side, repeated for matching} 0 780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=QBP0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 870 0 1 {name=l175 lab=FN}
C {lab_pin.sym} -20 900 0 0 {name=l176 lab=BP}
C {lab_pin.sym} 20 930 0 1 {name=l177 lab=EBP}
C {lab_pin.sym} 20 900 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 120 900 0 0 {name=QBP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 870 0 1 {name=l179 lab=FN}
C {lab_pin.sym} 100 900 0 0 {name=l180 lab=BP}
C {lab_pin.sym} 140 930 0 1 {name=l181 lab=EBP}
C {lab_pin.sym} 140 900 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 900 0 0 {name=QBP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 870 0 1 {name=l183 lab=FN}
C {lab_pin.sym} 220 900 0 0 {name=l184 lab=BP}
C {lab_pin.sym} 260 930 0 1 {name=l185 lab=EBP}
C {lab_pin.sym} 260 900 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 360 900 0 0 {name=QBP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 870 0 1 {name=l187 lab=FN}
C {lab_pin.sym} 340 900 0 0 {name=l188 lab=BP}
C {lab_pin.sym} 380 930 0 1 {name=l189 lab=EBP}
C {lab_pin.sym} 380 900 0 1 {name=l190 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 900 0 0 {name=QBP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 870 0 1 {name=l191 lab=FN}
C {lab_pin.sym} 460 900 0 0 {name=l192 lab=BP}
C {lab_pin.sym} 500 930 0 1 {name=l193 lab=EBP}
C {lab_pin.sym} 500 900 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 900 0 0 {name=QBP5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 870 0 1 {name=l195 lab=FN}
C {lab_pin.sym} 580 900 0 0 {name=l196 lab=BP}
C {lab_pin.sym} 620 930 0 1 {name=l197 lab=EBP}
C {lab_pin.sym} 620 900 0 1 {name=l198 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 900 0 0 {name=QBP6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 870 0 1 {name=l199 lab=FN}
C {lab_pin.sym} 700 900 0 0 {name=l200 lab=BP}
C {lab_pin.sym} 740 930 0 1 {name=l201 lab=EBP}
C {lab_pin.sym} 740 900 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 840 900 0 0 {name=QBP7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 870 0 1 {name=l203 lab=FN}
C {lab_pin.sym} 820 900 0 0 {name=l204 lab=BP}
C {lab_pin.sym} 860 930 0 1 {name=l205 lab=EBP}
C {lab_pin.sym} 860 900 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 900 0 0 {name=QBP8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 870 0 1 {name=l207 lab=FN}
C {lab_pin.sym} 940 900 0 0 {name=l208 lab=BP}
C {lab_pin.sym} 980 930 0 1 {name=l209 lab=EBP}
C {lab_pin.sym} 980 900 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1080 900 0 0 {name=QBP9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 870 0 1 {name=l211 lab=FN}
C {lab_pin.sym} 1060 900 0 0 {name=l212 lab=BP}
C {lab_pin.sym} 1100 930 0 1 {name=l213 lab=EBP}
C {lab_pin.sym} 1100 900 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 900 0 0 {name=QBP10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 870 0 1 {name=l215 lab=FN}
C {lab_pin.sym} 1180 900 0 0 {name=l216 lab=BP}
C {lab_pin.sym} 1220 930 0 1 {name=l217 lab=EBP}
C {lab_pin.sym} 1220 900 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1320 900 0 0 {name=QBP11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340 870 0 1 {name=l219 lab=FN}
C {lab_pin.sym} 1300 900 0 0 {name=l220 lab=BP}
C {lab_pin.sym} 1340 930 0 1 {name=l221 lab=EBP}
C {lab_pin.sym} 1340 900 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 900 0 0 {name=QBP12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 870 0 1 {name=l223 lab=FN}
C {lab_pin.sym} 1420 900 0 0 {name=l224 lab=BP}
C {lab_pin.sym} 1460 930 0 1 {name=l225 lab=EBP}
C {lab_pin.sym} 1460 900 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1560 900 0 0 {name=QBP13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 870 0 1 {name=l227 lab=FN}
C {lab_pin.sym} 1540 900 0 0 {name=l228 lab=BP}
C {lab_pin.sym} 1580 930 0 1 {name=l229 lab=EBP}
C {lab_pin.sym} 1580 900 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 900 0 0 {name=QBP14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 870 0 1 {name=l231 lab=FN}
C {lab_pin.sym} 1660 900 0 0 {name=l232 lab=BP}
C {lab_pin.sym} 1700 930 0 1 {name=l233 lab=EBP}
C {lab_pin.sym} 1700 900 0 1 {name=l234 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 900 0 0 {name=QBP15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 870 0 1 {name=l235 lab=FN}
C {lab_pin.sym} 1780 900 0 0 {name=l236 lab=BP}
C {lab_pin.sym} 1820 930 0 1 {name=l237 lab=EBP}
C {lab_pin.sym} 1820 900 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1100 0 0 {name=QBN0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1070 0 1 {name=l239 lab=FP}
C {lab_pin.sym} -20 1100 0 0 {name=l240 lab=BN}
C {lab_pin.sym} 20 1130 0 1 {name=l241 lab=EBN}
C {lab_pin.sym} 20 1100 0 1 {name=l242 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 120 1100 0 0 {name=QBN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 1070 0 1 {name=l243 lab=FP}
C {lab_pin.sym} 100 1100 0 0 {name=l244 lab=BN}
C {lab_pin.sym} 140 1130 0 1 {name=l245 lab=EBN}
C {lab_pin.sym} 140 1100 0 1 {name=l246 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 1100 0 0 {name=QBN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 260 1070 0 1 {name=l247 lab=FP}
C {lab_pin.sym} 220 1100 0 0 {name=l248 lab=BN}
C {lab_pin.sym} 260 1130 0 1 {name=l249 lab=EBN}
C {lab_pin.sym} 260 1100 0 1 {name=l250 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 360 1100 0 0 {name=QBN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 1070 0 1 {name=l251 lab=FP}
C {lab_pin.sym} 340 1100 0 0 {name=l252 lab=BN}
C {lab_pin.sym} 380 1130 0 1 {name=l253 lab=EBN}
C {lab_pin.sym} 380 1100 0 1 {name=l254 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 1100 0 0 {name=QBN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 1070 0 1 {name=l255 lab=FP}
C {lab_pin.sym} 460 1100 0 0 {name=l256 lab=BN}
C {lab_pin.sym} 500 1130 0 1 {name=l257 lab=EBN}
C {lab_pin.sym} 500 1100 0 1 {name=l258 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 1100 0 0 {name=QBN5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1070 0 1 {name=l259 lab=FP}
C {lab_pin.sym} 580 1100 0 0 {name=l260 lab=BN}
C {lab_pin.sym} 620 1130 0 1 {name=l261 lab=EBN}
C {lab_pin.sym} 620 1100 0 1 {name=l262 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 1100 0 0 {name=QBN6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 1070 0 1 {name=l263 lab=FP}
C {lab_pin.sym} 700 1100 0 0 {name=l264 lab=BN}
C {lab_pin.sym} 740 1130 0 1 {name=l265 lab=EBN}
C {lab_pin.sym} 740 1100 0 1 {name=l266 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 840 1100 0 0 {name=QBN7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 1070 0 1 {name=l267 lab=FP}
C {lab_pin.sym} 820 1100 0 0 {name=l268 lab=BN}
C {lab_pin.sym} 860 1130 0 1 {name=l269 lab=EBN}
C {lab_pin.sym} 860 1100 0 1 {name=l270 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 1100 0 0 {name=QBN8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 1070 0 1 {name=l271 lab=FP}
C {lab_pin.sym} 940 1100 0 0 {name=l272 lab=BN}
C {lab_pin.sym} 980 1130 0 1 {name=l273 lab=EBN}
C {lab_pin.sym} 980 1100 0 1 {name=l274 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1080 1100 0 0 {name=QBN9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 1070 0 1 {name=l275 lab=FP}
C {lab_pin.sym} 1060 1100 0 0 {name=l276 lab=BN}
C {lab_pin.sym} 1100 1130 0 1 {name=l277 lab=EBN}
C {lab_pin.sym} 1100 1100 0 1 {name=l278 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 1100 0 0 {name=QBN10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1070 0 1 {name=l279 lab=FP}
C {lab_pin.sym} 1180 1100 0 0 {name=l280 lab=BN}
C {lab_pin.sym} 1220 1130 0 1 {name=l281 lab=EBN}
C {lab_pin.sym} 1220 1100 0 1 {name=l282 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1320 1100 0 0 {name=QBN11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340 1070 0 1 {name=l283 lab=FP}
C {lab_pin.sym} 1300 1100 0 0 {name=l284 lab=BN}
C {lab_pin.sym} 1340 1130 0 1 {name=l285 lab=EBN}
C {lab_pin.sym} 1340 1100 0 1 {name=l286 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1440 1100 0 0 {name=QBN12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 1070 0 1 {name=l287 lab=FP}
C {lab_pin.sym} 1420 1100 0 0 {name=l288 lab=BN}
C {lab_pin.sym} 1460 1130 0 1 {name=l289 lab=EBN}
C {lab_pin.sym} 1460 1100 0 1 {name=l290 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1560 1100 0 0 {name=QBN13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 1070 0 1 {name=l291 lab=FP}
C {lab_pin.sym} 1540 1100 0 0 {name=l292 lab=BN}
C {lab_pin.sym} 1580 1130 0 1 {name=l293 lab=EBN}
C {lab_pin.sym} 1580 1100 0 1 {name=l294 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1680 1100 0 0 {name=QBN14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 1070 0 1 {name=l295 lab=FP}
C {lab_pin.sym} 1660 1100 0 0 {name=l296 lab=BN}
C {lab_pin.sym} 1700 1130 0 1 {name=l297 lab=EBN}
C {lab_pin.sym} 1700 1100 0 1 {name=l298 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 1100 0 0 {name=QBN15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 1070 0 1 {name=l299 lab=FP}
C {lab_pin.sym} 1780 1100 0 0 {name=l300 lab=BN}
C {lab_pin.sym} 1820 1130 0 1 {name=l301 lab=EBN}
C {lab_pin.sym} 1820 1100 0 1 {name=l302 lab=VSS}
T {R_E 1 kohm, 4 um wide for matching} 2000 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=RBP w=4e-6 l=15.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 1 {name=l303 lab=EBP}
C {lab_pin.sym} 2000 930 0 1 {name=l304 lab=TB}
C {sg13g2_pr/rppd.sym} 2100 900 0 0 {name=RBN w=4e-6 l=15.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 870 0 1 {name=l305 lab=EBN}
C {lab_pin.sym} 2100 930 0 1 {name=l306 lab=TB}
T {compensation: each emitter steers current into the opposite emitter; RBC is the knob} 2300 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 900 0 0 {name=MBP l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 870 0 1 {name=l307 lab=SBP}
C {lab_pin.sym} 2280 900 0 0 {name=l308 lab=EBN}
C {lab_pin.sym} 2320 930 0 1 {name=l309 lab=EBP}
C {lab_pin.sym} 2320 900 0 1 {name=l310 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2450 900 0 0 {name=MBN l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 870 0 1 {name=l311 lab=SBN}
C {lab_pin.sym} 2430 900 0 0 {name=l312 lab=EBP}
C {lab_pin.sym} 2470 930 0 1 {name=l313 lab=EBN}
C {lab_pin.sym} 2470 900 0 1 {name=l314 lab=AVDD}
T {5 kohm sets the right compensation for mux and buffer at tt} 2300 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 900 0 0 {name=RBC w=2e-6 l=38.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 870 0 1 {name=l315 lab=SBP}
C {lab_pin.sym} 2600 930 0 1 {name=l316 lab=SBN}
T {dummies of pair B: 4 x Nx=4 a side, collectors crossed} 0 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1400 0 0 {name=DBP0 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 1370 0 1 {name=l317 lab=FP}
C {lab_pin.sym} -20 1400 0 0 {name=l318 lab=BP}
C {lab_pin.sym} 20 1430 0 1 {name=l319 lab=XB}
C {lab_pin.sym} 20 1400 0 1 {name=l320 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 120 1400 0 0 {name=DBP1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 140 1370 0 1 {name=l321 lab=FP}
C {lab_pin.sym} 100 1400 0 0 {name=l322 lab=BP}
C {lab_pin.sym} 140 1430 0 1 {name=l323 lab=XB}
C {lab_pin.sym} 140 1400 0 1 {name=l324 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 1400 0 0 {name=DBP2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 260 1370 0 1 {name=l325 lab=FP}
C {lab_pin.sym} 220 1400 0 0 {name=l326 lab=BP}
C {lab_pin.sym} 260 1430 0 1 {name=l327 lab=XB}
C {lab_pin.sym} 260 1400 0 1 {name=l328 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 360 1400 0 0 {name=DBP3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 380 1370 0 1 {name=l329 lab=FP}
C {lab_pin.sym} 340 1400 0 0 {name=l330 lab=BP}
C {lab_pin.sym} 380 1430 0 1 {name=l331 lab=XB}
C {lab_pin.sym} 380 1400 0 1 {name=l332 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1550 0 0 {name=DBN0 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 1520 0 1 {name=l333 lab=FN}
C {lab_pin.sym} -20 1550 0 0 {name=l334 lab=BN}
C {lab_pin.sym} 20 1580 0 1 {name=l335 lab=XB}
C {lab_pin.sym} 20 1550 0 1 {name=l336 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 120 1550 0 0 {name=DBN1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 140 1520 0 1 {name=l337 lab=FN}
C {lab_pin.sym} 100 1550 0 0 {name=l338 lab=BN}
C {lab_pin.sym} 140 1580 0 1 {name=l339 lab=XB}
C {lab_pin.sym} 140 1550 0 1 {name=l340 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 1550 0 0 {name=DBN2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 260 1520 0 1 {name=l341 lab=FN}
C {lab_pin.sym} 220 1550 0 0 {name=l342 lab=BN}
C {lab_pin.sym} 260 1580 0 1 {name=l343 lab=XB}
C {lab_pin.sym} 260 1550 0 1 {name=l344 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 360 1550 0 0 {name=DBN3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 380 1520 0 1 {name=l345 lab=FN}
C {lab_pin.sym} 340 1550 0 0 {name=l346 lab=BN}
C {lab_pin.sym} 380 1580 0 1 {name=l347 lab=XB}
C {lab_pin.sym} 380 1550 0 1 {name=l348 lab=VSS}
T {estimated wire loads} 3000 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 0 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 1 {name=l349 lab=FP}
C {lab_pin.sym} 3000 30 0 1 {name=l350 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3100 0 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 1 {name=l351 lab=FN}
C {lab_pin.sym} 3100 30 0 1 {name=l352 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 0 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 1 {name=l353 lab=EAP}
C {lab_pin.sym} 3200 30 0 1 {name=l354 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3300 0 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3300 -30 0 1 {name=l355 lab=EAN}
C {lab_pin.sym} 3300 30 0 1 {name=l356 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3400 0 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3400 -30 0 1 {name=l357 lab=EBP}
C {lab_pin.sym} 3400 30 0 1 {name=l358 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3500 0 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3500 -30 0 1 {name=l359 lab=EBN}
C {lab_pin.sym} 3500 30 0 1 {name=l360 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 0 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 1 {name=l361 lab=TA}
C {lab_pin.sym} 3600 30 0 1 {name=l362 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3700 0 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3700 -30 0 1 {name=l363 lab=TB}
C {lab_pin.sym} 3700 30 0 1 {name=l364 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3800 0 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 1 {name=l365 lab=XA}
C {lab_pin.sym} 3800 30 0 1 {name=l366 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3900 0 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3900 -30 0 1 {name=l367 lab=XB}
C {lab_pin.sym} 3900 30 0 1 {name=l368 lab=VSS}
