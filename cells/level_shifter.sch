v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DVDD to AVDD level shifter for static controls such as the trim bits} -400 -400 0 0 0 0.30 0.30 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=DVDD}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -180 0 0 {name=p5 lab=OUT}
C {opin.sym} -400 -150 0 0 {name=p6 lab=OUT_N}
T {cross-coupled pair} -60 -110 0 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN_level_in l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=in_n}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=VSS}
T {DVDD complement for the
pull-down pair} -40 50 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP_level_in l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l11 lab=DVDD}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=IN}
C {lab_pin.sym} 320 30 0 1 {name=l13 lab=in_n}
C {lab_pin.sym} 320 0 0 1 {name=l14 lab=DVDD}
T {DVDD complement for the
pull-down pair} 260 50 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN_level_set l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=level_hi_n}
C {lab_pin.sym} 580 0 0 0 {name=l16 lab=IN}
C {lab_pin.sym} 620 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l18 lab=VSS}
T {overpowers the pmos with
1.08 V of gate drive at
ss, -40 C} 560 50 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN_level_clear l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l19 lab=level_hi}
C {lab_pin.sym} 880 0 0 0 {name=l20 lab=in_n}
C {lab_pin.sym} 920 30 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l22 lab=VSS}
T {overpowers the pmos with
1.08 V of gate drive at
ss, -40 C} 860 50 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP_level_set l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l23 lab=AVDD}
C {lab_pin.sym} 1180 0 0 0 {name=l24 lab=level_hi}
C {lab_pin.sym} 1220 30 0 1 {name=l25 lab=level_hi_n}
C {lab_pin.sym} 1220 0 0 1 {name=l26 lab=AVDD}
T {weak so the nmos wins,
strong enough for a 0.5 ns
rise} 1160 50 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MP_level_clear l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l27 lab=AVDD}
C {lab_pin.sym} 1480 0 0 0 {name=l28 lab=level_hi_n}
C {lab_pin.sym} 1520 30 0 1 {name=l29 lab=level_hi}
C {lab_pin.sym} 1520 0 0 1 {name=l30 lab=AVDD}
T {weak so the nmos wins,
strong enough for a 0.5 ns
rise} 1460 50 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=C_level_hi model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l31 lab=level_hi}
C {lab_pin.sym} 1800 30 0 1 {name=l32 lab=VSS}
T {wire estimate} 1760 50 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=C_level_hi_n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l33 lab=level_hi_n}
C {lab_pin.sym} 2100 30 0 1 {name=l34 lab=VSS}
T {wire estimate} 2060 50 0 0 0 0.15 0.15 {}
T {output buffers} -60 190 0 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN_out l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l35 lab=OUT}
C {lab_pin.sym} -20 300 0 0 {name=l36 lab=level_hi_n}
C {lab_pin.sym} 20 330 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l38 lab=VSS}
T {keeps the latch nodes free
of the output load} -40 350 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=MP_out l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l39 lab=AVDD}
C {lab_pin.sym} 280 300 0 0 {name=l40 lab=level_hi_n}
C {lab_pin.sym} 320 330 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} 320 300 0 1 {name=l42 lab=AVDD}
T {keeps the latch nodes free
of the output load} 260 350 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MN_out_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l43 lab=OUT_N}
C {lab_pin.sym} 580 300 0 0 {name=l44 lab=level_hi}
C {lab_pin.sym} 620 330 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l46 lab=VSS}
T {keeps the latch nodes free
of the output load} 560 350 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=MP_out_n l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l47 lab=AVDD}
C {lab_pin.sym} 880 300 0 0 {name=l48 lab=level_hi}
C {lab_pin.sym} 920 330 0 1 {name=l49 lab=OUT_N}
C {lab_pin.sym} 920 300 0 1 {name=l50 lab=AVDD}
T {keeps the latch nodes free
of the output load} 860 350 0 0 0 0.15 0.15 {}
