* comp_sweep: mux and buffers, DC transfer of the selected half

.include "$ROOT/spice/mux.sp"
.option rshunt=1e12

VDD AVDD 0 {vdd}
VREF VREF 0 1.9
IBM AVDD IBM 20u
IBP AVDD IBP 20u
IBN AVDD IBN 20u

* half A selected when sel=1, half B when sel=0
.param sel=1
VSA SEL_A 0 {sel*vdd}
VSB SEL_B 0 {(1-sel)*vdd}

* differential input around 1.9 V into the selected half through the track-and-hold output impedance,
* the other half held at zero
VD VD 0 0
EAP SAP 0 VOL='1.9 + sel * V(VD) / 2'
EAN SAN 0 VOL='1.9 - sel * V(VD) / 2'
EBP SBP 0 VOL='1.9 + (1 - sel) * V(VD) / 2'
EBN SBN 0 VOL='1.9 - (1 - sel) * V(VD) / 2'
RAP SAP AP 50
RAN SAN AN 50
RBP SBP BP 50
RBN SBN BN 50

XMUX AVDD 0 AP AN BP BN SEL_A SEL_B MP MN VREF IBM mux
XBUFP AVDD 0 MP OUTP IBP OUTP buffer
XBUFN AVDD 0 MN OUTN IBN OUTN buffer
CLP OUTP 0 5p
CLN OUTN 0 5p

.control
set num_threads=1
set wr_singlescale
dc VD -0.42 0.42 0.01
let vo = v(outp) - v(outn)
wrdata comp_sweep.txt vo
.endc
.end
