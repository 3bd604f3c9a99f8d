* comp_sweep: mux and buffers, DC transfer of half A

.include "$ROOT/spice/mux.sp"
.option rshunt=1e12

VDD AVDD 0 {vdd}
VREF VREF 0 1.9
IBM AVDD IBM 20u
IBP AVDD IBP 20u
IBN AVDD IBN 20u
VSA SEL_A 0 {vdd}
VSB SEL_B 0 0

* differential input around 1.9 V through the track-and-hold output impedance
VD VD 0 0
EAP SAP 0 VOL='1.9 + V(VD) / 2'
EAN SAN 0 VOL='1.9 - V(VD) / 2'
RAP SAP AP 50
RAN SAN AN 50
VBP BP 0 1.9
VBN BN 0 1.9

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
