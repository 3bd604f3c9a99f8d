v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=A}
C {iopin.sym} -400 40 0 0 {name=p2 lab=B}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=EN_N}
C {iopin.sym} -400 160 0 0 {name=p5 lab=AVDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {tgate: hv transmission gate, repeat it for lower resistance} -400 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {unit switch, about 330 ohm near 1.9 V with M2} -20 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=A}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=EN_N}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=B}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=AVDD}
T {pmos carries most of it near 1.9 V} 280 60 0 0 0.2 0.2 {}
