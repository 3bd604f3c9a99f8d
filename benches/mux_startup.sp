* mux_startup: npn collector-emitter voltage of the mux while the supply ramps

.include "$ROOT/spice/mux.sp"
.option rshunt=1e12

* The supply, bias current and VREF rise together from zero in 200 ns, as the bias cell's would. The
* held halves follow VREF at opposite full scale (half A +0.5 V, half B -0.5 V) and half A is selected.
VDD AVDD 0 PWL(0 0 200n {vdd})
VREF VREF 0 PWL(0 0 200n 1.9)
IBM AVDD IBM PWL(0 0 200n 20u)
IBP AVDD IBP PWL(0 0 200n 20u)
IBN AVDD IBN PWL(0 0 200n 20u)
VSA SEL_A 0 PWL(0 0 200n {vdd})
VSB SEL_B 0 0

* track-and-hold outputs: 50 ohm and 0.2 pF on every mux input
EAP SAP 0 VOL='V(VREF) * (1.9 + 0.25) / 1.9'
EAN SAN 0 VOL='V(VREF) * (1.9 - 0.25) / 1.9'
EBP SBP 0 VOL='V(VREF) * (1.9 - 0.25) / 1.9'
EBN SBN 0 VOL='V(VREF) * (1.9 + 0.25) / 1.9'
RAP SAP AP 50
RAN SAN AN 50
RBP SBP BP 50
RBN SBN BN 50
CAP AP 0 0.2p
CAN AN 0 0.2p
CBP BP 0 0.2p
CBN BN 0 0.2p

XMUX AVDD 0 AP AN BP BN SEL_A SEL_B MP MN VREF IBM mux
XBUFP AVDD 0 MP OUTP IBP OUTP buffer
XBUFN AVDD 0 MN OUTN IBN OUTN buffer
CLP OUTP 0 5p
CLN OUTN 0 5p

.control
set num_threads=1
save v(avdd) v(xmux.fp) v(xmux.fn) v(xmux.vcasc) v(xmux.xcore.eap) v(xmux.xcore.ean) v(xmux.xcore.ebp) v(xmux.xcore.ebn) v(xmux.xcore.xa) v(xmux.xcore.xb)
tran 0.2n 600n uic

* pair A, pair B and both dummy pairs, each device by its own collector and emitter
let pair_a = max(v(xmux.fn) - v(xmux.xcore.eap), v(xmux.fp) - v(xmux.xcore.ean))
let pair_b = max(v(xmux.fn) - v(xmux.xcore.ebp), v(xmux.fp) - v(xmux.xcore.ebn))
let dummy_a = max(v(xmux.fp) - v(xmux.xcore.xa), v(xmux.fn) - v(xmux.xcore.xa))
let dummy_b = max(v(xmux.fp) - v(xmux.xcore.xb), v(xmux.fn) - v(xmux.xcore.xb))
let fold = max(v(xmux.fp), v(xmux.fn))
meas tran vce_pair_a_max max pair_a from=0 to=600n
meas tran vce_pair_b_max max pair_b from=0 to=600n
meas tran vce_dummy_a_max max dummy_a from=0 to=600n
meas tran vce_dummy_b_max max dummy_b from=0 to=600n
meas tran fold_node_max max fold from=0 to=600n
meas tran fold_node_run find fold at=600n
meas tran vcasc_max max v(xmux.vcasc) from=0 to=600n
meas tran vcasc_run find v(xmux.vcasc) at=600n
let worst = max(max(vce_pair_a_max, vce_pair_b_max), max(vce_dummy_a_max, vce_dummy_b_max))
echo "vce_max_v = $&worst"
.endc
.end
