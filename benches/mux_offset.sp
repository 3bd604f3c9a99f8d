* mux_offset: output difference of the halves with both inputs at the held common mode

.include "$ROOT/spice/mux.sp"
.option rshunt=1e12

VDD AVDD 0 3.3
VREF VREF 0 1.9
IBM AVDD IBM 20u
IBP AVDD IBP 20u
IBN AVDD IBN 20u
VSA SEL_A 0 3.3
VSB SEL_B 0 0

* both halves held at zero through the track-and-hold output impedance
VAP SAP 0 1.9
VAN SAN 0 1.9
VBP SBP 0 1.9
VBN SBN 0 1.9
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
op
let out_a = v(outp) - v(outn)

* the second op starts a new plot, so half A's output is carried over as a variable
set first = "$&out_a"
alter VSA dc=0
alter VSB dc=3.3
op
let out_b = v(outp) - v(outn)

let diff = 1000 * ($first - out_b)
let half_a = 1000 * $first
let half_b = 1000 * out_b
echo "out_a_mv = $&half_a"
echo "out_b_mv = $&half_b"
echo "offset_mv = $&diff"
.endc
.end
