v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase driver, DVDD phases lifted to AVDD with ordered hold edges, make-before-break steering and the reset's first step} -400 -500 0 0 0 0.30 0.30 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=DVDD}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=PARK}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=STEER}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=RST}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=HOLD}
C {opin.sym} -400 -190 0 0 {name=p8 lab=STEER_O}
C {opin.sym} -400 -160 0 0 {name=p9 lab=STEER_ON}
C {opin.sym} -400 -130 0 0 {name=p10 lab=RST_O}
C {opin.sym} -400 -100 0 0 {name=p11 lab=RST_ON}
C {opin.sym} -400 -70 0 0 {name=p12 lab=CLR}
C {opin.sym} -400 -40 0 0 {name=p13 lab=CLR_N}
C {opin.sym} -400 -10 0 0 {name=p14 lab=AZ}
C {opin.sym} -400 20 0 0 {name=p15 lab=AZ_N}
C {opin.sym} -400 50 0 0 {name=p16 lab=TRK}
C {opin.sym} -400 80 0 0 {name=p17 lab=TRK_N}
C {opin.sym} -400 110 0 0 {name=p18 lab=FLIP}
C {opin.sym} -400 140 0 0 {name=p19 lab=FLIP_N}
C {opin.sym} -400 170 0 0 {name=p20 lab=SEL}
T {steer level shifter} -60 -110 0 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN_steer_in l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l18 lab=steer_in_n}
C {lab_pin.sym} -20 0 0 0 {name=l19 lab=STEER}
C {lab_pin.sym} 20 30 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l21 lab=VSS}
T {DVDD complement for the pull-down pair} -40 50 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP_steer_in l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l22 lab=DVDD}
C {lab_pin.sym} 280 0 0 0 {name=l23 lab=STEER}
C {lab_pin.sym} 320 30 0 1 {name=l24 lab=steer_in_n}
C {lab_pin.sym} 320 0 0 1 {name=l25 lab=DVDD}
T {DVDD complement for the pull-down pair} 260 50 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN_steer_set l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l26 lab=steer_hi_n}
C {lab_pin.sym} 580 0 0 0 {name=l27 lab=STEER}
C {lab_pin.sym} 620 30 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l29 lab=VSS}
T {overpowers the pmos with 1.08 V of gate drive at ss, -40 C} 560 50 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN_steer_clear l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l30 lab=steer_hi}
C {lab_pin.sym} 880 0 0 0 {name=l31 lab=steer_in_n}
C {lab_pin.sym} 920 30 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l33 lab=VSS}
T {overpowers the pmos with 1.08 V of gate drive at ss, -40 C} 860 50 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP_steer_set l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l34 lab=AVDD}
C {lab_pin.sym} 1180 0 0 0 {name=l35 lab=steer_hi}
C {lab_pin.sym} 1220 30 0 1 {name=l36 lab=steer_hi_n}
C {lab_pin.sym} 1220 0 0 1 {name=l37 lab=AVDD}
T {weak so the nmos wins, strong enough for a 0.5 ns rise} 1160 50 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MP_steer_clear l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l38 lab=AVDD}
C {lab_pin.sym} 1480 0 0 0 {name=l39 lab=steer_hi_n}
C {lab_pin.sym} 1520 30 0 1 {name=l40 lab=steer_hi}
C {lab_pin.sym} 1520 0 0 1 {name=l41 lab=AVDD}
T {weak so the nmos wins, strong enough for a 0.5 ns rise} 1460 50 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=C_steer_hi model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l42 lab=steer_hi}
C {lab_pin.sym} 1800 30 0 1 {name=l43 lab=VSS}
T {wire estimate} 1760 50 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=C_steer_hi_n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l44 lab=steer_hi_n}
C {lab_pin.sym} 2100 30 0 1 {name=l45 lab=VSS}
T {wire estimate} 2060 50 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MN_steer_av l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l46 lab=steer_av}
C {lab_pin.sym} 2380 0 0 0 {name=l47 lab=steer_hi_n}
C {lab_pin.sym} 2420 30 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l49 lab=VSS}
T {takes the fast falling side of the shifter for the rising edge} 2360 50 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 0 0 0 {name=MP_steer_av l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l50 lab=AVDD}
C {lab_pin.sym} 2680 0 0 0 {name=l51 lab=steer_hi_n}
C {lab_pin.sym} 2720 30 0 1 {name=l52 lab=steer_av}
C {lab_pin.sym} 2720 0 0 1 {name=l53 lab=AVDD}
T {takes the fast falling side of the shifter for the rising edge} 2660 50 0 0 0 0.15 0.15 {}
T {rst level shifter} -60 290 0 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MN_rst_in l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l54 lab=rst_in_n}
C {lab_pin.sym} -20 400 0 0 {name=l55 lab=RST}
C {lab_pin.sym} 20 430 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l57 lab=VSS}
T {DVDD complement for the pull-down pair} -40 450 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MP_rst_in l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l58 lab=DVDD}
C {lab_pin.sym} 280 400 0 0 {name=l59 lab=RST}
C {lab_pin.sym} 320 430 0 1 {name=l60 lab=rst_in_n}
C {lab_pin.sym} 320 400 0 1 {name=l61 lab=DVDD}
T {DVDD complement for the pull-down pair} 260 450 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MN_rst_set l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l62 lab=rst_hi_n}
C {lab_pin.sym} 580 400 0 0 {name=l63 lab=RST}
C {lab_pin.sym} 620 430 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l65 lab=VSS}
T {overpowers the pmos with 1.08 V of gate drive at ss, -40 C} 560 450 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MN_rst_clear l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l66 lab=rst_hi}
C {lab_pin.sym} 880 400 0 0 {name=l67 lab=rst_in_n}
C {lab_pin.sym} 920 430 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 920 400 0 1 {name=l69 lab=VSS}
T {overpowers the pmos with 1.08 V of gate drive at ss, -40 C} 860 450 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MP_rst_set l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l70 lab=AVDD}
C {lab_pin.sym} 1180 400 0 0 {name=l71 lab=rst_hi}
C {lab_pin.sym} 1220 430 0 1 {name=l72 lab=rst_hi_n}
C {lab_pin.sym} 1220 400 0 1 {name=l73 lab=AVDD}
T {weak so the nmos wins, strong enough for a 0.5 ns rise} 1160 450 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 400 0 0 {name=MP_rst_clear l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l74 lab=AVDD}
C {lab_pin.sym} 1480 400 0 0 {name=l75 lab=rst_hi_n}
C {lab_pin.sym} 1520 430 0 1 {name=l76 lab=rst_hi}
C {lab_pin.sym} 1520 400 0 1 {name=l77 lab=AVDD}
T {weak so the nmos wins, strong enough for a 0.5 ns rise} 1460 450 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 400 0 0 {name=C_rst_hi model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 370 0 1 {name=l78 lab=rst_hi}
C {lab_pin.sym} 1800 430 0 1 {name=l79 lab=VSS}
T {wire estimate} 1760 450 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 400 0 0 {name=C_rst_hi_n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 370 0 1 {name=l80 lab=rst_hi_n}
C {lab_pin.sym} 2100 430 0 1 {name=l81 lab=VSS}
T {wire estimate} 2060 450 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 400 0 0 {name=MN_rst_av l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l82 lab=rst_av}
C {lab_pin.sym} 2380 400 0 0 {name=l83 lab=rst_hi_n}
C {lab_pin.sym} 2420 430 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 2420 400 0 1 {name=l85 lab=VSS}
T {takes the fast falling side of the shifter for the rising edge} 2360 450 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 400 0 0 {name=MP_rst_av l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l86 lab=AVDD}
C {lab_pin.sym} 2680 400 0 0 {name=l87 lab=rst_hi_n}
C {lab_pin.sym} 2720 430 0 1 {name=l88 lab=rst_av}
C {lab_pin.sym} 2720 400 0 1 {name=l89 lab=AVDD}
T {takes the fast falling side of the shifter for the rising edge} 2660 450 0 0 0 0.15 0.15 {}
T {hold level shifter} -60 690 0 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MN_hold_in l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l90 lab=hold_in_n}
C {lab_pin.sym} -20 800 0 0 {name=l91 lab=HOLD}
C {lab_pin.sym} 20 830 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l93 lab=VSS}
T {DVDD complement for the pull-down pair} -40 850 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 800 0 0 {name=MP_hold_in l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l94 lab=DVDD}
C {lab_pin.sym} 280 800 0 0 {name=l95 lab=HOLD}
C {lab_pin.sym} 320 830 0 1 {name=l96 lab=hold_in_n}
C {lab_pin.sym} 320 800 0 1 {name=l97 lab=DVDD}
T {DVDD complement for the pull-down pair} 260 850 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MN_hold_set l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l98 lab=hold_hi_n}
C {lab_pin.sym} 580 800 0 0 {name=l99 lab=HOLD}
C {lab_pin.sym} 620 830 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 620 800 0 1 {name=l101 lab=VSS}
T {overpowers the pmos with 1.08 V of gate drive at ss, -40 C} 560 850 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 800 0 0 {name=MN_hold_clear l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l102 lab=hold_hi}
C {lab_pin.sym} 880 800 0 0 {name=l103 lab=hold_in_n}
C {lab_pin.sym} 920 830 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 920 800 0 1 {name=l105 lab=VSS}
T {overpowers the pmos with 1.08 V of gate drive at ss, -40 C} 860 850 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MP_hold_set l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l106 lab=AVDD}
C {lab_pin.sym} 1180 800 0 0 {name=l107 lab=hold_hi}
C {lab_pin.sym} 1220 830 0 1 {name=l108 lab=hold_hi_n}
C {lab_pin.sym} 1220 800 0 1 {name=l109 lab=AVDD}
T {weak so the nmos wins, strong enough for a 0.5 ns rise} 1160 850 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 800 0 0 {name=MP_hold_clear l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l110 lab=AVDD}
C {lab_pin.sym} 1480 800 0 0 {name=l111 lab=hold_hi_n}
C {lab_pin.sym} 1520 830 0 1 {name=l112 lab=hold_hi}
C {lab_pin.sym} 1520 800 0 1 {name=l113 lab=AVDD}
T {weak so the nmos wins, strong enough for a 0.5 ns rise} 1460 850 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 800 0 0 {name=C_hold_hi model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 770 0 1 {name=l114 lab=hold_hi}
C {lab_pin.sym} 1800 830 0 1 {name=l115 lab=VSS}
T {wire estimate} 1760 850 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 800 0 0 {name=C_hold_hi_n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 770 0 1 {name=l116 lab=hold_hi_n}
C {lab_pin.sym} 2100 830 0 1 {name=l117 lab=VSS}
T {wire estimate} 2060 850 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 800 0 0 {name=MN_hold_av l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l118 lab=hold_av}
C {lab_pin.sym} 2380 800 0 0 {name=l119 lab=hold_hi_n}
C {lab_pin.sym} 2420 830 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 2420 800 0 1 {name=l121 lab=VSS}
T {takes the fast falling side of the shifter for the rising edge} 2360 850 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 800 0 0 {name=MP_hold_av l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 770 0 1 {name=l122 lab=AVDD}
C {lab_pin.sym} 2680 800 0 0 {name=l123 lab=hold_hi_n}
C {lab_pin.sym} 2720 830 0 1 {name=l124 lab=hold_av}
C {lab_pin.sym} 2720 800 0 1 {name=l125 lab=AVDD}
T {takes the fast falling side of the shifter for the rising edge} 2660 850 0 0 0 0.15 0.15 {}
T {reset state from AVDD while DVDD is absent} -60 1090 0 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MP_absent l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l126 lab=AVDD}
C {lab_pin.sym} -20 1200 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 20 1230 0 1 {name=l128 lab=absent}
C {lab_pin.sym} 20 1200 0 1 {name=l129 lab=AVDD}
T {long channel, about 3 uA while DVDD is up} -40 1250 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1200 0 0 {name=MN_absent l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l130 lab=absent}
C {lab_pin.sym} 280 1200 0 0 {name=l131 lab=DVDD}
C {lab_pin.sym} 320 1230 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 320 1200 0 1 {name=l133 lab=VSS}
T {wins over the pull-up from 0.75 V of DVDD} 260 1250 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MN_force_rst l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l134 lab=rst_hi_n}
C {lab_pin.sym} 580 1200 0 0 {name=l135 lab=absent}
C {lab_pin.sym} 620 1230 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 620 1200 0 1 {name=l137 lab=VSS}
T {holds both integrators in reset} 560 1250 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1200 0 0 {name=MN_force_hold l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l138 lab=hold_hi}
C {lab_pin.sym} 880 1200 0 0 {name=l139 lab=absent}
C {lab_pin.sym} 920 1230 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 920 1200 0 1 {name=l141 lab=VSS}
T {track-and-hold tracks, no select} 860 1250 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MN_force_set l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l142 lab=steer_hi_n}
C {lab_pin.sym} 1180 1200 0 0 {name=l143 lab=absent}
C {lab_pin.sym} 1220 1230 0 1 {name=l144 lab=set_source}
C {lab_pin.sym} 1220 1200 0 1 {name=l145 lab=VSS}
T {every latch node carries one off drain, so both halves switch alike} 1160 1250 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1200 0 0 {name=MN_park_set l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l146 lab=set_source}
C {lab_pin.sym} 1480 1200 0 0 {name=l147 lab=PARK}
C {lab_pin.sym} 1520 1230 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 1520 1200 0 1 {name=l149 lab=VSS}
T {PARK high: steering closed, in the half that takes the first period} 1460 1250 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1200 0 0 {name=MN_force_clear l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l150 lab=steer_hi}
C {lab_pin.sym} 1780 1200 0 0 {name=l151 lab=absent}
C {lab_pin.sym} 1820 1230 0 1 {name=l152 lab=clear_source}
C {lab_pin.sym} 1820 1200 0 1 {name=l153 lab=VSS}
T {every latch node carries one off drain, so both halves switch alike} 1760 1250 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1200 0 0 {name=MP_park_clear l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 2080 1200 0 0 {name=l155 lab=PARK}
C {lab_pin.sym} 2120 1230 0 1 {name=l156 lab=clear_source}
C {lab_pin.sym} 2120 1200 0 1 {name=l157 lab=AVDD}
T {PARK low: steering open; the latch completes the pull from 1 V} 2060 1250 0 0 0 0.15 0.15 {}
T {steering closes with steer_av and opens after the delay} -60 1490 0 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MN_steer_delay_1 l=0.7u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l158 lab=steer_delay_1}
C {lab_pin.sym} -20 1600 0 0 {name=l159 lab=steer_av}
C {lab_pin.sym} 20 1630 0 1 {name=l160 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l161 lab=VSS}
T {long channel sets the break delay} -40 1650 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1600 0 0 {name=MP_steer_delay_1 l=0.7u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l162 lab=AVDD}
C {lab_pin.sym} 280 1600 0 0 {name=l163 lab=steer_av}
C {lab_pin.sym} 320 1630 0 1 {name=l164 lab=steer_delay_1}
C {lab_pin.sym} 320 1600 0 1 {name=l165 lab=AVDD}
T {long channel sets the break delay} 260 1650 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1600 0 0 {name=MN_steer_late l=0.7u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l166 lab=steer_late}
C {lab_pin.sym} 580 1600 0 0 {name=l167 lab=steer_delay_1}
C {lab_pin.sym} 620 1630 0 1 {name=l168 lab=VSS}
C {lab_pin.sym} 620 1600 0 1 {name=l169 lab=VSS}
T {long channel sets the break delay} 560 1650 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1600 0 0 {name=MP_steer_late l=0.7u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l170 lab=AVDD}
C {lab_pin.sym} 880 1600 0 0 {name=l171 lab=steer_delay_1}
C {lab_pin.sym} 920 1630 0 1 {name=l172 lab=steer_late}
C {lab_pin.sym} 920 1600 0 1 {name=l173 lab=AVDD}
T {long channel sets the break delay} 860 1650 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1600 0 0 {name=C_steer_late model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 1 {name=l174 lab=steer_late}
C {lab_pin.sym} 1200 1630 0 1 {name=l175 lab=VSS}
T {wire estimate} 1160 1650 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1600 0 0 {name=MNA_steer_o_n l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 1 {name=l176 lab=steer_o_n}
C {lab_pin.sym} 1480 1600 0 0 {name=l177 lab=steer_av}
C {lab_pin.sym} 1520 1630 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 1520 1600 0 1 {name=l179 lab=VSS}
T {drives the STEER_O driver and the STEER_ON predriver} 1460 1650 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1600 0 0 {name=MNB_steer_o_n l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 1 {name=l180 lab=steer_o_n}
C {lab_pin.sym} 1780 1600 0 0 {name=l181 lab=steer_late}
C {lab_pin.sym} 1820 1630 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 1820 1600 0 1 {name=l183 lab=VSS}
T {drives the STEER_O driver and the STEER_ON predriver} 1760 1650 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1600 0 0 {name=MPA_steer_o_n l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 1 {name=l184 lab=AVDD}
C {lab_pin.sym} 2080 1600 0 0 {name=l185 lab=steer_av}
C {lab_pin.sym} 2120 1630 0 1 {name=l186 lab=steer_o_n_stack}
C {lab_pin.sym} 2120 1600 0 1 {name=l187 lab=AVDD}
T {drives the STEER_O driver and the STEER_ON predriver} 2060 1650 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1600 0 0 {name=MPB_steer_o_n l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 1 {name=l188 lab=steer_o_n_stack}
C {lab_pin.sym} 2380 1600 0 0 {name=l189 lab=steer_late}
C {lab_pin.sym} 2420 1630 0 1 {name=l190 lab=steer_o_n}
C {lab_pin.sym} 2420 1600 0 1 {name=l191 lab=AVDD}
T {drives the STEER_O driver and the STEER_ON predriver} 2360 1650 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1600 0 0 {name=MN_steer_o l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1570 0 1 {name=l192 lab=STEER_O}
C {lab_pin.sym} 2680 1600 0 0 {name=l193 lab=steer_o_n}
C {lab_pin.sym} 2720 1630 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 2720 1600 0 1 {name=l195 lab=VSS}
T {driver, 0.3 pF of switch gates} 2660 1650 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1600 0 0 {name=MP_steer_o l=0.45u w=18u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1570 0 1 {name=l196 lab=AVDD}
C {lab_pin.sym} 2980 1600 0 0 {name=l197 lab=steer_o_n}
C {lab_pin.sym} 3020 1630 0 1 {name=l198 lab=STEER_O}
C {lab_pin.sym} 3020 1600 0 1 {name=l199 lab=AVDD}
T {driver, 0.3 pF of switch gates} 2960 1650 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 1600 0 0 {name=MN_steer_on_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1570 0 1 {name=l200 lab=steer_on_pre}
C {lab_pin.sym} 3280 1600 0 0 {name=l201 lab=steer_o_n}
C {lab_pin.sym} 3320 1630 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 3320 1600 0 1 {name=l203 lab=VSS}
T {predriver} 3260 1650 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 1600 0 0 {name=MP_steer_on_1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1570 0 1 {name=l204 lab=AVDD}
C {lab_pin.sym} 3580 1600 0 0 {name=l205 lab=steer_o_n}
C {lab_pin.sym} 3620 1630 0 1 {name=l206 lab=steer_on_pre}
C {lab_pin.sym} 3620 1600 0 1 {name=l207 lab=AVDD}
T {predriver} 3560 1650 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 1600 0 0 {name=MN_steer_on l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 1570 0 1 {name=l208 lab=STEER_ON}
C {lab_pin.sym} 3880 1600 0 0 {name=l209 lab=steer_on_pre}
C {lab_pin.sym} 3920 1630 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 3920 1600 0 1 {name=l211 lab=VSS}
T {driver, 0.3 pF of switch gates} 3860 1650 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 1600 0 0 {name=MP_steer_on l=0.45u w=18u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1570 0 1 {name=l212 lab=AVDD}
C {lab_pin.sym} 4180 1600 0 0 {name=l213 lab=steer_on_pre}
C {lab_pin.sym} 4220 1630 0 1 {name=l214 lab=STEER_ON}
C {lab_pin.sym} 4220 1600 0 1 {name=l215 lab=AVDD}
T {driver, 0.3 pF of switch gates} 4160 1650 0 0 0 0.15 0.15 {}
T {reset drivers} -60 1890 0 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MN_rst_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l216 lab=rst_pre}
C {lab_pin.sym} -20 2000 0 0 {name=l217 lab=rst_av}
C {lab_pin.sym} 20 2030 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 20 2000 0 1 {name=l219 lab=VSS}
T {shared predriver} -40 2050 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2000 0 0 {name=MP_rst_1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1970 0 1 {name=l220 lab=AVDD}
C {lab_pin.sym} 280 2000 0 0 {name=l221 lab=rst_av}
C {lab_pin.sym} 320 2030 0 1 {name=l222 lab=rst_pre}
C {lab_pin.sym} 320 2000 0 1 {name=l223 lab=AVDD}
T {shared predriver} 260 2050 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2000 0 0 {name=MN_rst_o l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l224 lab=RST_O}
C {lab_pin.sym} 580 2000 0 0 {name=l225 lab=rst_pre}
C {lab_pin.sym} 620 2030 0 1 {name=l226 lab=VSS}
C {lab_pin.sym} 620 2000 0 1 {name=l227 lab=VSS}
T {driver, 0.3 pF of switch gates} 560 2050 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2000 0 0 {name=MP_rst_o l=0.45u w=18u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1970 0 1 {name=l228 lab=AVDD}
C {lab_pin.sym} 880 2000 0 0 {name=l229 lab=rst_pre}
C {lab_pin.sym} 920 2030 0 1 {name=l230 lab=RST_O}
C {lab_pin.sym} 920 2000 0 1 {name=l231 lab=AVDD}
T {driver, 0.3 pF of switch gates} 860 2050 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2000 0 0 {name=MN_rst_on_1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l232 lab=rst_on_pre}
C {lab_pin.sym} 1180 2000 0 0 {name=l233 lab=rst_pre}
C {lab_pin.sym} 1220 2030 0 1 {name=l234 lab=VSS}
C {lab_pin.sym} 1220 2000 0 1 {name=l235 lab=VSS}
T {predriver} 1160 2050 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2000 0 0 {name=MP_rst_on_1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 1 {name=l236 lab=AVDD}
C {lab_pin.sym} 1480 2000 0 0 {name=l237 lab=rst_pre}
C {lab_pin.sym} 1520 2030 0 1 {name=l238 lab=rst_on_pre}
C {lab_pin.sym} 1520 2000 0 1 {name=l239 lab=AVDD}
T {predriver} 1460 2050 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2000 0 0 {name=MN_rst_on l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 1 {name=l240 lab=RST_ON}
C {lab_pin.sym} 1780 2000 0 0 {name=l241 lab=rst_on_pre}
C {lab_pin.sym} 1820 2030 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 1820 2000 0 1 {name=l243 lab=VSS}
T {driver, 0.3 pF of switch gates} 1760 2050 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2000 0 0 {name=MP_rst_on l=0.45u w=18u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1970 0 1 {name=l244 lab=AVDD}
C {lab_pin.sym} 2080 2000 0 0 {name=l245 lab=rst_on_pre}
C {lab_pin.sym} 2120 2030 0 1 {name=l246 lab=RST_ON}
C {lab_pin.sym} 2120 2000 0 1 {name=l247 lab=AVDD}
T {driver, 0.3 pF of switch gates} 2060 2050 0 0 0 0.15 0.15 {}
T {first step of the reset: C_F cleared locally} -60 2290 0 0 0 0.30 0.30 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=R_clear_gap w=0.5e-6 l=8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 1 {name=l248 lab=RST_ON}
C {lab_pin.sym} 0 2430 0 1 {name=l249 lab=rst_gap_n}
T {clear closes 330 ps or more after the integrate switches open} -20 2450 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 2400 0 0 {name=C_clear_gap model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2370 0 1 {name=l250 lab=rst_gap_n}
C {lab_pin.sym} 300 2430 0 1 {name=l251 lab=VSS}
T {clear closes 330 ps or more after the integrate switches open} 280 2450 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 2400 0 0 {name=R_clear_end w=0.5e-6 l=42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2370 0 1 {name=l252 lab=RST_ON}
C {lab_pin.sym} 600 2430 0 1 {name=l253 lab=rst_slow_n}
T {3.2 to 4.7 ns over the corners, a passive delay moves less than gates} 580 2450 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 2400 0 0 {name=C_clear_end model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 2370 0 1 {name=l254 lab=rst_slow_n}
C {lab_pin.sym} 900 2430 0 1 {name=l255 lab=VSS}
T {3.2 to 4.7 ns over the corners, a passive delay moves less than gates} 880 2450 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2400 0 0 {name=MN_clear_end l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l256 lab=rst_late}
C {lab_pin.sym} 1180 2400 0 0 {name=l257 lab=rst_slow_n}
C {lab_pin.sym} 1220 2430 0 1 {name=l258 lab=VSS}
C {lab_pin.sym} 1220 2400 0 1 {name=l259 lab=VSS}
T {squares the slow end of the pulse} 1160 2450 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2400 0 0 {name=MP_clear_end l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 1 {name=l260 lab=AVDD}
C {lab_pin.sym} 1480 2400 0 0 {name=l261 lab=rst_slow_n}
C {lab_pin.sym} 1520 2430 0 1 {name=l262 lab=rst_late}
C {lab_pin.sym} 1520 2400 0 1 {name=l263 lab=AVDD}
T {squares the slow end of the pulse} 1460 2450 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2400 0 0 {name=MNA_clear l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 1 {name=l264 lab=CLR}
C {lab_pin.sym} 1780 2400 0 0 {name=l265 lab=rst_gap_n}
C {lab_pin.sym} 1820 2430 0 1 {name=l266 lab=VSS}
C {lab_pin.sym} 1820 2400 0 1 {name=l267 lab=VSS}
T {drives 0.05 pF of switch gates and the CLR_N driver} 1760 2450 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2400 0 0 {name=MNB_clear l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2370 0 1 {name=l268 lab=CLR}
C {lab_pin.sym} 2080 2400 0 0 {name=l269 lab=rst_late}
C {lab_pin.sym} 2120 2430 0 1 {name=l270 lab=VSS}
C {lab_pin.sym} 2120 2400 0 1 {name=l271 lab=VSS}
T {drives 0.05 pF of switch gates and the CLR_N driver} 2060 2450 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 2400 0 0 {name=MPA_clear l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 1 {name=l272 lab=AVDD}
C {lab_pin.sym} 2380 2400 0 0 {name=l273 lab=rst_gap_n}
C {lab_pin.sym} 2420 2430 0 1 {name=l274 lab=clear_stack}
C {lab_pin.sym} 2420 2400 0 1 {name=l275 lab=AVDD}
T {drives 0.05 pF of switch gates and the CLR_N driver} 2360 2450 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 2400 0 0 {name=MPB_clear l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 2370 0 1 {name=l276 lab=clear_stack}
C {lab_pin.sym} 2680 2400 0 0 {name=l277 lab=rst_late}
C {lab_pin.sym} 2720 2430 0 1 {name=l278 lab=CLR}
C {lab_pin.sym} 2720 2400 0 1 {name=l279 lab=AVDD}
T {drives 0.05 pF of switch gates and the CLR_N driver} 2660 2450 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 2400 0 0 {name=MN_clear_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2370 0 1 {name=l280 lab=CLR_N}
C {lab_pin.sym} 2980 2400 0 0 {name=l281 lab=CLR}
C {lab_pin.sym} 3020 2430 0 1 {name=l282 lab=VSS}
C {lab_pin.sym} 3020 2400 0 1 {name=l283 lab=VSS}
T {driver, 0.1 pF of switch gates} 2960 2450 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 2400 0 0 {name=MP_clear_n l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 2370 0 1 {name=l284 lab=AVDD}
C {lab_pin.sym} 3280 2400 0 0 {name=l285 lab=CLR}
C {lab_pin.sym} 3320 2430 0 1 {name=l286 lab=CLR_N}
C {lab_pin.sym} 3320 2400 0 1 {name=l287 lab=AVDD}
T {driver, 0.1 pF of switch gates} 3260 2450 0 0 0 0.15 0.15 {}
T {hold delays} -60 2690 0 0 0 0.30 0.30 {}
C {sg13g2_pr/rppd.sym} 0 2800 0 0 {name=R_hold_1 w=0.5e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2770 0 1 {name=l288 lab=hold_av}
C {lab_pin.sym} 0 2830 0 1 {name=l289 lab=hold_1}
T {TRK opens a step after AZ, closes a step after FLIP opens} -20 2850 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 2800 0 0 {name=C_hold_1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2770 0 1 {name=l290 lab=hold_1}
C {lab_pin.sym} 300 2830 0 1 {name=l291 lab=VSS}
T {about 0.3 ns a step with the gates it drives} 280 2850 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 2800 0 0 {name=R_hold_2 w=0.5e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2770 0 1 {name=l292 lab=hold_1}
C {lab_pin.sym} 600 2830 0 1 {name=l293 lab=hold_2}
T {FLIP closes a step after TRK opens} 580 2850 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 2800 0 0 {name=C_hold_2 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 2770 0 1 {name=l294 lab=hold_2}
C {lab_pin.sym} 900 2830 0 1 {name=l295 lab=VSS}
T {about 0.3 ns a step with the gates it drives} 880 2850 0 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 2800 0 0 {name=R_hold_3 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2770 0 1 {name=l296 lab=hold_2}
C {lab_pin.sym} 1200 2830 0 1 {name=l297 lab=hold_3}
T {SEL rises a step after FLIP closes} 1180 2850 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2800 0 0 {name=C_hold_3 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2770 0 1 {name=l298 lab=hold_3}
C {lab_pin.sym} 1500 2830 0 1 {name=l299 lab=VSS}
T {about 0.3 ns a step with the gates it drives} 1480 2850 0 0 0 0.15 0.15 {}
T {az drivers} -60 3090 0 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3200 0 0 {name=MNA_az_pre l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l300 lab=az_pre}
C {lab_pin.sym} -20 3200 0 0 {name=l301 lab=hold_av}
C {lab_pin.sym} 20 3230 0 1 {name=l302 lab=VSS}
C {lab_pin.sym} 20 3200 0 1 {name=l303 lab=VSS}
T {AZ opens at once and closes two steps late} -40 3250 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3200 0 0 {name=MNB_az_pre l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3170 0 1 {name=l304 lab=az_pre}
C {lab_pin.sym} 280 3200 0 0 {name=l305 lab=hold_2}
C {lab_pin.sym} 320 3230 0 1 {name=l306 lab=VSS}
C {lab_pin.sym} 320 3200 0 1 {name=l307 lab=VSS}
T {AZ opens at once and closes two steps late} 260 3250 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3200 0 0 {name=MPA_az_pre l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3170 0 1 {name=l308 lab=AVDD}
C {lab_pin.sym} 580 3200 0 0 {name=l309 lab=hold_av}
C {lab_pin.sym} 620 3230 0 1 {name=l310 lab=az_pre_stack}
C {lab_pin.sym} 620 3200 0 1 {name=l311 lab=AVDD}
T {AZ opens at once and closes two steps late} 560 3250 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3200 0 0 {name=MPB_az_pre l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3170 0 1 {name=l312 lab=az_pre_stack}
C {lab_pin.sym} 880 3200 0 0 {name=l313 lab=hold_2}
C {lab_pin.sym} 920 3230 0 1 {name=l314 lab=az_pre}
C {lab_pin.sym} 920 3200 0 1 {name=l315 lab=AVDD}
T {AZ opens at once and closes two steps late} 860 3250 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3200 0 0 {name=MN_az_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 1 {name=l316 lab=AZ_N}
C {lab_pin.sym} 1180 3200 0 0 {name=l317 lab=az_pre}
C {lab_pin.sym} 1220 3230 0 1 {name=l318 lab=VSS}
C {lab_pin.sym} 1220 3200 0 1 {name=l319 lab=VSS}
T {driver, 0.1 pF of switch gates} 1160 3250 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3200 0 0 {name=MP_az_n l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3170 0 1 {name=l320 lab=AVDD}
C {lab_pin.sym} 1480 3200 0 0 {name=l321 lab=az_pre}
C {lab_pin.sym} 1520 3230 0 1 {name=l322 lab=AZ_N}
C {lab_pin.sym} 1520 3200 0 1 {name=l323 lab=AVDD}
T {driver, 0.1 pF of switch gates} 1460 3250 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3200 0 0 {name=MN_az_1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3170 0 1 {name=l324 lab=az_odd}
C {lab_pin.sym} 1780 3200 0 0 {name=l325 lab=az_pre}
C {lab_pin.sym} 1820 3230 0 1 {name=l326 lab=VSS}
C {lab_pin.sym} 1820 3200 0 1 {name=l327 lab=VSS}
T {predriver} 1760 3250 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3200 0 0 {name=MP_az_1 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3170 0 1 {name=l328 lab=AVDD}
C {lab_pin.sym} 2080 3200 0 0 {name=l329 lab=az_pre}
C {lab_pin.sym} 2120 3230 0 1 {name=l330 lab=az_odd}
C {lab_pin.sym} 2120 3200 0 1 {name=l331 lab=AVDD}
T {predriver} 2060 3250 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 3200 0 0 {name=MN_az l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 3170 0 1 {name=l332 lab=AZ}
C {lab_pin.sym} 2380 3200 0 0 {name=l333 lab=az_odd}
C {lab_pin.sym} 2420 3230 0 1 {name=l334 lab=VSS}
C {lab_pin.sym} 2420 3200 0 1 {name=l335 lab=VSS}
T {driver, 0.1 pF of switch gates} 2360 3250 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 3200 0 0 {name=MP_az l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 3170 0 1 {name=l336 lab=AVDD}
C {lab_pin.sym} 2680 3200 0 0 {name=l337 lab=az_odd}
C {lab_pin.sym} 2720 3230 0 1 {name=l338 lab=AZ}
C {lab_pin.sym} 2720 3200 0 1 {name=l339 lab=AVDD}
T {driver, 0.1 pF of switch gates} 2660 3250 0 0 0 0.15 0.15 {}
T {trk drivers} -60 3490 0 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3600 0 0 {name=MN_trk l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l340 lab=TRK}
C {lab_pin.sym} -20 3600 0 0 {name=l341 lab=hold_1}
C {lab_pin.sym} 20 3630 0 1 {name=l342 lab=VSS}
C {lab_pin.sym} 20 3600 0 1 {name=l343 lab=VSS}
T {driver, 0.1 pF of switch gates} -40 3650 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 3600 0 0 {name=MP_trk l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3570 0 1 {name=l344 lab=AVDD}
C {lab_pin.sym} 280 3600 0 0 {name=l345 lab=hold_1}
C {lab_pin.sym} 320 3630 0 1 {name=l346 lab=TRK}
C {lab_pin.sym} 320 3600 0 1 {name=l347 lab=AVDD}
T {driver, 0.1 pF of switch gates} 260 3650 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3600 0 0 {name=MN_trk_1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3570 0 1 {name=l348 lab=trk_odd}
C {lab_pin.sym} 580 3600 0 0 {name=l349 lab=hold_1}
C {lab_pin.sym} 620 3630 0 1 {name=l350 lab=VSS}
C {lab_pin.sym} 620 3600 0 1 {name=l351 lab=VSS}
T {predriver} 560 3650 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3600 0 0 {name=MP_trk_1 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3570 0 1 {name=l352 lab=AVDD}
C {lab_pin.sym} 880 3600 0 0 {name=l353 lab=hold_1}
C {lab_pin.sym} 920 3630 0 1 {name=l354 lab=trk_odd}
C {lab_pin.sym} 920 3600 0 1 {name=l355 lab=AVDD}
T {predriver} 860 3650 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3600 0 0 {name=MN_trk_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3570 0 1 {name=l356 lab=TRK_N}
C {lab_pin.sym} 1180 3600 0 0 {name=l357 lab=trk_odd}
C {lab_pin.sym} 1220 3630 0 1 {name=l358 lab=VSS}
C {lab_pin.sym} 1220 3600 0 1 {name=l359 lab=VSS}
T {driver, 0.1 pF of switch gates} 1160 3650 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3600 0 0 {name=MP_trk_n l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3570 0 1 {name=l360 lab=AVDD}
C {lab_pin.sym} 1480 3600 0 0 {name=l361 lab=trk_odd}
C {lab_pin.sym} 1520 3630 0 1 {name=l362 lab=TRK_N}
C {lab_pin.sym} 1520 3600 0 1 {name=l363 lab=AVDD}
T {driver, 0.1 pF of switch gates} 1460 3650 0 0 0 0.15 0.15 {}
T {flip drivers} -60 3890 0 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4000 0 0 {name=MNA_flip_pre_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 1 {name=l364 lab=flip_pre_n}
C {lab_pin.sym} -20 4000 0 0 {name=l365 lab=hold_av}
C {lab_pin.sym} 20 4030 0 1 {name=l366 lab=flip_pre_n_stack}
C {lab_pin.sym} 20 4000 0 1 {name=l367 lab=VSS}
T {FLIP closes two steps in and opens at once} -40 4050 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 4000 0 0 {name=MNB_flip_pre_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3970 0 1 {name=l368 lab=flip_pre_n_stack}
C {lab_pin.sym} 280 4000 0 0 {name=l369 lab=hold_2}
C {lab_pin.sym} 320 4030 0 1 {name=l370 lab=VSS}
C {lab_pin.sym} 320 4000 0 1 {name=l371 lab=VSS}
T {FLIP closes two steps in and opens at once} 260 4050 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 4000 0 0 {name=MPA_flip_pre_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3970 0 1 {name=l372 lab=AVDD}
C {lab_pin.sym} 580 4000 0 0 {name=l373 lab=hold_av}
C {lab_pin.sym} 620 4030 0 1 {name=l374 lab=flip_pre_n}
C {lab_pin.sym} 620 4000 0 1 {name=l375 lab=AVDD}
T {FLIP closes two steps in and opens at once} 560 4050 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 4000 0 0 {name=MPB_flip_pre_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3970 0 1 {name=l376 lab=AVDD}
C {lab_pin.sym} 880 4000 0 0 {name=l377 lab=hold_2}
C {lab_pin.sym} 920 4030 0 1 {name=l378 lab=flip_pre_n}
C {lab_pin.sym} 920 4000 0 1 {name=l379 lab=AVDD}
T {FLIP closes two steps in and opens at once} 860 4050 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 4000 0 0 {name=MN_flip l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3970 0 1 {name=l380 lab=FLIP}
C {lab_pin.sym} 1180 4000 0 0 {name=l381 lab=flip_pre_n}
C {lab_pin.sym} 1220 4030 0 1 {name=l382 lab=VSS}
C {lab_pin.sym} 1220 4000 0 1 {name=l383 lab=VSS}
T {driver, 0.1 pF of switch gates} 1160 4050 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 4000 0 0 {name=MP_flip l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3970 0 1 {name=l384 lab=AVDD}
C {lab_pin.sym} 1480 4000 0 0 {name=l385 lab=flip_pre_n}
C {lab_pin.sym} 1520 4030 0 1 {name=l386 lab=FLIP}
C {lab_pin.sym} 1520 4000 0 1 {name=l387 lab=AVDD}
T {driver, 0.1 pF of switch gates} 1460 4050 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 4000 0 0 {name=MN_flip_1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3970 0 1 {name=l388 lab=flip_odd}
C {lab_pin.sym} 1780 4000 0 0 {name=l389 lab=flip_pre_n}
C {lab_pin.sym} 1820 4030 0 1 {name=l390 lab=VSS}
C {lab_pin.sym} 1820 4000 0 1 {name=l391 lab=VSS}
T {predriver} 1760 4050 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 4000 0 0 {name=MP_flip_1 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3970 0 1 {name=l392 lab=AVDD}
C {lab_pin.sym} 2080 4000 0 0 {name=l393 lab=flip_pre_n}
C {lab_pin.sym} 2120 4030 0 1 {name=l394 lab=flip_odd}
C {lab_pin.sym} 2120 4000 0 1 {name=l395 lab=AVDD}
T {predriver} 2060 4050 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 4000 0 0 {name=MN_flip_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 3970 0 1 {name=l396 lab=FLIP_N}
C {lab_pin.sym} 2380 4000 0 0 {name=l397 lab=flip_odd}
C {lab_pin.sym} 2420 4030 0 1 {name=l398 lab=VSS}
C {lab_pin.sym} 2420 4000 0 1 {name=l399 lab=VSS}
T {driver, 0.1 pF of switch gates} 2360 4050 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 4000 0 0 {name=MP_flip_n l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 3970 0 1 {name=l400 lab=AVDD}
C {lab_pin.sym} 2680 4000 0 0 {name=l401 lab=flip_odd}
C {lab_pin.sym} 2720 4030 0 1 {name=l402 lab=FLIP_N}
C {lab_pin.sym} 2720 4000 0 1 {name=l403 lab=AVDD}
T {driver, 0.1 pF of switch gates} 2660 4050 0 0 0 0.15 0.15 {}
T {select driver} -60 4290 0 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4400 0 0 {name=MNA_sel_pre_n l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4370 0 1 {name=l404 lab=sel_pre_n}
C {lab_pin.sym} -20 4400 0 0 {name=l405 lab=hold_av}
C {lab_pin.sym} 20 4430 0 1 {name=l406 lab=sel_pre_n_stack}
C {lab_pin.sym} 20 4400 0 1 {name=l407 lab=VSS}
T {SEL rises three steps in and falls at once} -40 4450 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 4400 0 0 {name=MNB_sel_pre_n l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4370 0 1 {name=l408 lab=sel_pre_n_stack}
C {lab_pin.sym} 280 4400 0 0 {name=l409 lab=hold_3}
C {lab_pin.sym} 320 4430 0 1 {name=l410 lab=VSS}
C {lab_pin.sym} 320 4400 0 1 {name=l411 lab=VSS}
T {SEL rises three steps in and falls at once} 260 4450 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 4400 0 0 {name=MPA_sel_pre_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4370 0 1 {name=l412 lab=AVDD}
C {lab_pin.sym} 580 4400 0 0 {name=l413 lab=hold_av}
C {lab_pin.sym} 620 4430 0 1 {name=l414 lab=sel_pre_n}
C {lab_pin.sym} 620 4400 0 1 {name=l415 lab=AVDD}
T {SEL rises three steps in and falls at once} 560 4450 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 4400 0 0 {name=MPB_sel_pre_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4370 0 1 {name=l416 lab=AVDD}
C {lab_pin.sym} 880 4400 0 0 {name=l417 lab=hold_3}
C {lab_pin.sym} 920 4430 0 1 {name=l418 lab=sel_pre_n}
C {lab_pin.sym} 920 4400 0 1 {name=l419 lab=AVDD}
T {SEL rises three steps in and falls at once} 860 4450 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 4400 0 0 {name=MN_sel l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4370 0 1 {name=l420 lab=SEL}
C {lab_pin.sym} 1180 4400 0 0 {name=l421 lab=sel_pre_n}
C {lab_pin.sym} 1220 4430 0 1 {name=l422 lab=VSS}
C {lab_pin.sym} 1220 4400 0 1 {name=l423 lab=VSS}
T {driver, 0.2 pF of mux tail switches} 1160 4450 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 4400 0 0 {name=MP_sel l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 4370 0 1 {name=l424 lab=AVDD}
C {lab_pin.sym} 1480 4400 0 0 {name=l425 lab=sel_pre_n}
C {lab_pin.sym} 1520 4430 0 1 {name=l426 lab=SEL}
C {lab_pin.sym} 1520 4400 0 1 {name=l427 lab=AVDD}
T {driver, 0.2 pF of mux tail switches} 1460 4450 0 0 0 0.15 0.15 {}
