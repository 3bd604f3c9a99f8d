* model_mux: mux and buffers, DC transfer of each half's held sample about the channel's own common mode
.include "$ROOT/spice/mux.sp"
.param common=1.9 vref_dc=1.9

VDD AVDD 0 {vdd}
VREF VREF 0 {vref_dc}
IBM AVDD IBM 20u
IBP AVDD IBP 20u
IBN AVDD IBN 20u

* half A selected while VSEL is 1, half B while it is 0
VSEL SEL 0 1
ESA SEL_A 0 VOL='V(SEL) * vdd'
ESB SEL_B 0 VOL='(1 - V(SEL)) * vdd'

* the selected half swept through the track-and-hold output impedance, the other held at zero
VD VD 0 0
EAP SAP 0 VOL='common + V(SEL) * V(VD) / 2'
EAN SAN 0 VOL='common - V(SEL) * V(VD) / 2'
EBP SBP 0 VOL='common + (1 - V(SEL)) * V(VD) / 2'
EBN SBN 0 VOL='common - (1 - V(SEL)) * V(VD) / 2'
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

* B first, then A; a two-source sweep loses its way when the select changes, so each half starts afresh
alter VSEL dc=0
dc VD -0.6 0.6 0.02
let out = v(outp) - v(outn)
wrdata mux.txt out
set appendwrite
alter VSEL dc=1
dc VD -0.6 0.6 0.02
let out = v(outp) - v(outn)
wrdata mux.txt out
.endc
.end
