v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IBIAS mirrored once to AVDD, then one 20 uA pmos source per block} -140 -460 0 0 0.25 0.25 {}
T {VREF is 200 uA into 9.5 kohm, so it comes up within 20 ns; 2 pF of MIM decouples it} -140 -430 0 0 0.25 0.25 {}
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
T {2 um channels keep the mirrors accurate with 2 V across the outputs} 0 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 0 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -30 0 1 {name=l5 lab=PD}
C {lab_pin.sym} 170 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 130 0 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} 170 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP0 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 320 30 0 1 {name=l10 lab=PD}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=PD}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 0 0 0 {name=MP1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 1 {name=l13 lab=AVDD}
C {lab_pin.sym} 470 30 0 1 {name=l14 lab=IB_GM}
C {lab_pin.sym} 430 0 0 0 {name=l15 lab=PD}
C {lab_pin.sym} 470 0 0 1 {name=l16 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} 620 30 0 1 {name=l18 lab=IB_INTA}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=PD}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 0 0 0 {name=MP3 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l21 lab=AVDD}
C {lab_pin.sym} 770 30 0 1 {name=l22 lab=IB_INTB}
C {lab_pin.sym} 730 0 0 0 {name=l23 lab=PD}
C {lab_pin.sym} 770 0 0 1 {name=l24 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MP4 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} 920 30 0 1 {name=l26 lab=IB_THA}
C {lab_pin.sym} 880 0 0 0 {name=l27 lab=PD}
C {lab_pin.sym} 920 0 0 1 {name=l28 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 0 0 0 {name=MP5 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 1 {name=l29 lab=AVDD}
C {lab_pin.sym} 1070 30 0 1 {name=l30 lab=IB_THB}
C {lab_pin.sym} 1030 0 0 0 {name=l31 lab=PD}
C {lab_pin.sym} 1070 0 0 1 {name=l32 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP6 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l33 lab=AVDD}
C {lab_pin.sym} 1220 30 0 1 {name=l34 lab=IB_MUX}
C {lab_pin.sym} 1180 0 0 0 {name=l35 lab=PD}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 0 0 0 {name=MP7 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -30 0 1 {name=l37 lab=AVDD}
C {lab_pin.sym} 1370 30 0 1 {name=l38 lab=IB_BUFP}
C {lab_pin.sym} 1330 0 0 0 {name=l39 lab=PD}
C {lab_pin.sym} 1370 0 0 1 {name=l40 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MP8 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l41 lab=AVDD}
C {lab_pin.sym} 1520 30 0 1 {name=l42 lab=IB_BUFN}
C {lab_pin.sym} 1480 0 0 0 {name=l43 lab=PD}
C {lab_pin.sym} 1520 0 0 1 {name=l44 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 0 0 0 {name=MPV l=2u w=80u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 -30 0 1 {name=l45 lab=AVDD}
C {lab_pin.sym} 1670 30 0 1 {name=l46 lab=VREF}
C {lab_pin.sym} 1630 0 0 0 {name=l47 lab=PD}
C {lab_pin.sym} 1670 0 0 1 {name=l48 lab=AVDD}
C {sg13g2_pr/rppd.sym} 1800 100 0 0 {name=RREF w=2e-6 l=72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 70 0 1 {name=l49 lab=VREF}
C {lab_pin.sym} 1800 130 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1900 100 0 0 {name=CREF model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 1 {name=l51 lab=VREF}
C {lab_pin.sym} 1900 130 0 1 {name=l52 lab=VSS}
T {estimated wire load} 2000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 100 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2000 70 0 1 {name=l53 lab=PD}
C {lab_pin.sym} 2000 130 0 1 {name=l54 lab=VSS}
