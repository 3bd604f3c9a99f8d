v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair: 16 repeated npn13G2 a side, about 31 uA each} -140 -460 0 0 0.25 0.25 {}
T {R_E sets gm = 1/(R_E + r_e), about 1/252 ohm} -140 -430 0 0 0.25 0.25 {}
T {collectors held near 1.5 V by the hv cascodes, so Vce stays 0.5 to 0.8 V} -140 -400 0 0 0.25 0.25 {}
T {return sources under their own common-mode loop; pedestal 65 uA into OUTP, flat in temperature and 1/R like the gain} -140 -370 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=VREF}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=IB}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=SENSE_P}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=SENSE_N}
C {iopin.sym} -400 0 0 0 {name=p11 lab=IBZ}
T {SENSE_P and SENSE_N are tied to OUTP and OUTN one level up. The stability bench breaks the common-mode loop between them.} -400 -500 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q1[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=CP}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=EP}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Q2[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 170 0 1 {name=l5 lab=CN}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 220 230 0 1 {name=l7 lab=EN}
C {lab_pin.sym} 220 200 0 1 {name=l8 lab=VSS}

T {R_E 200 ohm, 4 um wide for matching} 0 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=RE1 w=4e-6 l=3.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 1 {name=l9 lab=EP}
C {lab_pin.sym} 0 350 0 1 {name=l10 lab=TAIL}
C {sg13g2_pr/rppd.sym} 200 320 0 0 {name=RE2 w=4e-6 l=3.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 290 0 1 {name=l11 lab=EN}
C {lab_pin.sym} 200 350 0 1 {name=l12 lab=TAIL}

T {tail 1 mA, 50 unit fingers of the 20 uA reference diode} 100 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 450 0 0 {name=MT l=2u w=100u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 420 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 80 450 0 0 {name=l14 lab=IBL}
C {lab_pin.sym} 120 480 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 120 450 0 1 {name=l16 lab=VSS}

T {cascodes at 12 uA/um like their replica MB4} 0 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MC1 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l17 lab=OUTP}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=VCAS}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=CP}
C {lab_pin.sym} 20 100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MC2 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l21 lab=OUTN}
C {lab_pin.sym} 180 100 0 0 {name=l22 lab=VCAS}
C {lab_pin.sym} 220 130 0 1 {name=l23 lab=CN}
C {lab_pin.sym} 220 100 0 1 {name=l24 lab=VSS}

T {return sources: a fixed part plus a part under the common-mode loop that can move each side by about +-0.1 mA} 0 -160 0 0 0.2 0.2 {}
T {The loop can move each side by only +-0.1 mA, so an ota in reset (RST_N low) holds the node and wins.} 0 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RS1 w=4e-6 l=43.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} 0 -70 0 1 {name=l26 lab=SP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -20 0 0 {name=MP1 l=0.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l27 lab=SP}
C {lab_pin.sym} -20 -20 0 0 {name=l28 lab=VCMG}
C {lab_pin.sym} 20 10 0 1 {name=l29 lab=OUTP}
C {lab_pin.sym} 20 -20 0 1 {name=l30 lab=AVDD}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=RS2 w=4e-6 l=43.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -130 0 1 {name=l31 lab=AVDD}
C {lab_pin.sym} 200 -70 0 1 {name=l32 lab=SN}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -20 0 0 {name=MP2 l=0.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -50 0 1 {name=l33 lab=SN}
C {lab_pin.sym} 180 -20 0 0 {name=l34 lab=VCMG}
C {lab_pin.sym} 220 10 0 1 {name=l35 lab=OUTN}
C {lab_pin.sym} 220 -20 0 1 {name=l36 lab=AVDD}

T {common-mode loop: degenerated nmos pair against VREF, replica 1/5 of MP1} 500 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -180 0 0 {name=RCM1 w=1e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -210 0 1 {name=l37 lab=SENSE_P}
C {lab_pin.sym} 500 -150 0 1 {name=l38 lab=CMS}
C {sg13g2_pr/rppd.sym} 600 -180 0 0 {name=RCM2 w=1e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -210 0 1 {name=l39 lab=SENSE_N}
C {lab_pin.sym} 600 -150 0 1 {name=l40 lab=CMS}
C {sg13g2_pr/rppd.sym} 800 -220 0 0 {name=RSR w=1e-6 l=54e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -250 0 1 {name=l41 lab=AVDD}
C {lab_pin.sym} 800 -190 0 1 {name=l42 lab=SR}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -130 0 0 {name=MPR l=0.5u w=6.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -160 0 1 {name=l43 lab=SR}
C {lab_pin.sym} 780 -130 0 0 {name=l44 lab=VCMG}
C {lab_pin.sym} 820 -100 0 1 {name=l45 lab=VCMG}
C {lab_pin.sym} 820 -130 0 1 {name=l46 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -40 0 0 {name=MA l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l47 lab=AVDD}
C {lab_pin.sym} 580 -40 0 0 {name=l48 lab=CMS}
C {lab_pin.sym} 620 -10 0 1 {name=l49 lab=DA}
C {lab_pin.sym} 620 -40 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -40 0 0 {name=MB l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l51 lab=VCMG}
C {lab_pin.sym} 780 -40 0 0 {name=l52 lab=VREF}
C {lab_pin.sym} 820 -10 0 1 {name=l53 lab=DB}
C {lab_pin.sym} 820 -40 0 1 {name=l54 lab=VSS}
T {16 kohm degeneration keeps the loop near 20 MHz} 500 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 60 0 0 {name=RDA w=1e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 30 0 1 {name=l55 lab=DA}
C {lab_pin.sym} 620 90 0 1 {name=l56 lab=CMT}
C {sg13g2_pr/rppd.sym} 820 60 0 0 {name=RDB w=1e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 30 0 1 {name=l57 lab=DB}
C {lab_pin.sym} 820 90 0 1 {name=l58 lab=CMT}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 160 0 0 {name=MCT l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 130 0 1 {name=l59 lab=CMT}
C {lab_pin.sym} 700 160 0 0 {name=l60 lab=IBL}
C {lab_pin.sym} 740 190 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 740 160 0 1 {name=l62 lab=VSS}

T {reference: IB (PTAT, 20 uA at 27 C) into a diode, mirrors for the tail, the cascode stack and the return sources} 500 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 340 0 0 {name=MB0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 310 0 1 {name=l63 lab=IBL}
C {lab_pin.sym} 480 340 0 0 {name=l64 lab=IBL}
C {lab_pin.sym} 520 370 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 520 340 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 340 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 310 0 1 {name=l67 lab=NP1}
C {lab_pin.sym} 630 340 0 0 {name=l68 lab=IBL}
C {lab_pin.sym} 670 370 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 670 340 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 340 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 310 0 1 {name=l71 lab=AVDD}
C {lab_pin.sym} 780 340 0 0 {name=l72 lab=NP1}
C {lab_pin.sym} 820 370 0 1 {name=l73 lab=NP1}
C {lab_pin.sym} 820 340 0 1 {name=l74 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 340 0 0 {name=MB3 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 970 310 0 1 {name=l75 lab=AVDD}
C {lab_pin.sym} 930 340 0 0 {name=l76 lab=NP1}
C {lab_pin.sym} 970 370 0 1 {name=l77 lab=VCAS}
C {lab_pin.sym} 970 340 0 1 {name=l78 lab=AVDD}
T {pedestal source: 26 quarter units of MBZ at its current density, 65 uA from IBZ at 27 C, degenerated so its noise and spread follow the reference} 1050 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 340 0 0 {name=MB5 l=1u w=1u ng=1 m=26 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 310 0 1 {name=l79 lab=SPD}
C {lab_pin.sym} 1080 340 0 0 {name=l80 lab=NPZ}
C {sg13g2_pr/rppd.sym} 1120 250 0 0 {name=RPD w=1e-6 l=16.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 220 0 1 {name=l119 lab=AVDD}
C {lab_pin.sym} 1120 280 0 1 {name=l120 lab=SPD}
C {lab_pin.sym} 1120 370 0 1 {name=l81 lab=OUTP}
C {lab_pin.sym} 1120 340 0 1 {name=l82 lab=AVDD}
T {replica of MC1 at 1/25; 75 kohm puts the collectors near 1.5 V} 900 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 480 0 0 {name=MB4 l=0.45u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 970 450 0 1 {name=l83 lab=VCAS}
C {lab_pin.sym} 930 480 0 0 {name=l84 lab=VCAS}
C {lab_pin.sym} 970 510 0 1 {name=l85 lab=NCR}
C {lab_pin.sym} 970 480 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/rppd.sym} 970 580 0 0 {name=RB1 w=0.5e-6 l=140e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 970 550 0 1 {name=l87 lab=NCR}
C {lab_pin.sym} 970 610 0 1 {name=l88 lab=VSS}

T {estimated wire loads} -300 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 580 0 0 {name=CW1 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} -300 550 0 1 {name=l89 lab=OUTP}
C {lab_pin.sym} -300 610 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -200 580 0 0 {name=CW2 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} -200 550 0 1 {name=l91 lab=OUTN}
C {lab_pin.sym} -200 610 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -100 580 0 0 {name=CW3 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} -100 550 0 1 {name=l93 lab=CP}
C {lab_pin.sym} -100 610 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 580 0 0 {name=CW4 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 0 550 0 1 {name=l95 lab=CN}
C {lab_pin.sym} 0 610 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/rppd.sym} -200 -100 0 0 {name=RSF1 w=4e-6 l=10.95e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -130 0 1 {name=l97 lab=AVDD}
C {lab_pin.sym} -200 -70 0 1 {name=l98 lab=SFP}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -20 0 0 {name=MPF1 l=1u w=4u ng=1 m=40 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -50 0 1 {name=l99 lab=SFP}
C {lab_pin.sym} -220 -20 0 0 {name=l100 lab=NPF}
C {lab_pin.sym} -180 10 0 1 {name=l101 lab=OUTP}
C {lab_pin.sym} -180 -20 0 1 {name=l102 lab=AVDD}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=RSF2 w=4e-6 l=10.95e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -130 0 1 {name=l103 lab=AVDD}
C {lab_pin.sym} 400 -70 0 1 {name=l104 lab=SFN}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -20 0 0 {name=MPF2 l=1u w=4u ng=1 m=40 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -50 0 1 {name=l105 lab=SFN}
C {lab_pin.sym} 380 -20 0 0 {name=l106 lab=NPF}
C {lab_pin.sym} 420 10 0 1 {name=l107 lab=OUTN}
C {lab_pin.sym} 420 -20 0 1 {name=l108 lab=AVDD}
T {reference: 20 uA into two 4/1 um pmos over 54 squares of rppd, 0.3 V of degeneration so the sources keep saturation at 3.0 V and 105 C; MPF1, MPF2 are 40 units over 2.74 squares, 1.4% short of the ratio to leave room for the pedestal's common mode, the pedestal 26 quarter units over 16.62} 1200 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 640 0 0 {name=MB6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 610 0 1 {name=l109 lab=NPC}
C {lab_pin.sym} 1230 640 0 0 {name=l110 lab=IBL}
C {lab_pin.sym} 1270 670 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1270 640 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/rppd.sym} 1250 460 0 0 {name=RBF w=1e-6 l=54e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 430 0 1 {name=l113 lab=AVDD}
C {lab_pin.sym} 1250 490 0 1 {name=l114 lab=SBF}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 550 0 0 {name=MBF l=1u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 520 0 1 {name=l115 lab=SBF}
C {lab_pin.sym} 1230 550 0 0 {name=l116 lab=NPF}
C {lab_pin.sym} 1270 580 0 1 {name=l117 lab=NPF}
C {lab_pin.sym} 1270 550 0 1 {name=l118 lab=AVDD}
T {IB enters through an hv diode so that MB8 holds MB6 at the reference diode's own drain voltage; MB6 then copies IB whatever NPF does} 1400 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 480 0 0 {name=MB7 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 450 0 1 {name=l121 lab=IB}
C {lab_pin.sym} 1430 480 0 0 {name=l122 lab=IB}
C {lab_pin.sym} 1470 510 0 1 {name=l123 lab=IBL}
C {lab_pin.sym} 1470 480 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 580 0 0 {name=MB8 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 550 0 1 {name=l125 lab=NPF}
C {lab_pin.sym} 1430 580 0 0 {name=l126 lab=IB}
C {lab_pin.sym} 1470 610 0 1 {name=l127 lab=NPC}
C {lab_pin.sym} 1470 580 0 1 {name=l128 lab=VSS}
T {pedestal reference: IBZ, from the bandgap over rppd, into a second line like NPF; it does not follow the PTAT tail, and it scales as 1/R like the gm, so the pedestal holds its voltage wherever the trim code puts C_F} 1700 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 480 0 0 {name=MZ7 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 450 0 1 {name=l400 lab=IBZ}
C {lab_pin.sym} 1680 480 0 0 {name=l401 lab=IBZ}
C {lab_pin.sym} 1720 510 0 1 {name=l402 lab=IZL}
C {lab_pin.sym} 1720 480 0 1 {name=l403 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 640 0 0 {name=MZ0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 610 0 1 {name=l404 lab=IZL}
C {lab_pin.sym} 1680 640 0 0 {name=l405 lab=IZL}
C {lab_pin.sym} 1720 670 0 1 {name=l406 lab=VSS}
C {lab_pin.sym} 1720 640 0 1 {name=l407 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 640 0 0 {name=MZ6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 610 0 1 {name=l408 lab=NZC}
C {lab_pin.sym} 1830 640 0 0 {name=l409 lab=IZL}
C {lab_pin.sym} 1870 670 0 1 {name=l410 lab=VSS}
C {lab_pin.sym} 1870 640 0 1 {name=l411 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1850 480 0 0 {name=MZ8 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 450 0 1 {name=l412 lab=NPZ}
C {lab_pin.sym} 1830 480 0 0 {name=l413 lab=IBZ}
C {lab_pin.sym} 1870 510 0 1 {name=l414 lab=NZC}
C {lab_pin.sym} 1870 480 0 1 {name=l415 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 550 0 0 {name=MBZ l=1u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 520 0 1 {name=l416 lab=SBZ}
C {lab_pin.sym} 1980 550 0 0 {name=l417 lab=NPZ}
C {lab_pin.sym} 2020 580 0 1 {name=l418 lab=NPZ}
C {lab_pin.sym} 2020 550 0 1 {name=l419 lab=AVDD}
C {sg13g2_pr/rppd.sym} 2000 460 0 0 {name=RBZ w=1e-6 l=54e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 430 0 1 {name=l420 lab=AVDD}
C {lab_pin.sym} 2000 490 0 1 {name=l421 lab=SBZ}
