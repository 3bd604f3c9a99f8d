* mux_core_gain: differential transconductance of pair A and pair B, and their mismatch

* Both pairs run at once from their own tails, as a selected pair does in the mux. The fold nodes are held
* at their level in the mux (the fold replica puts them near 2.02 V at every corner), so each pair's
* transconductance is its collector current difference per volt of input, read at 1 MHz.

.param vcm=1.9
.param vfold=2.02

* supply and fold nodes; VFP and VFN measure the collector currents
VDD AVDD 0 {vdd}
VFOLD FOLD 0 {vfold}
VFP FOLD FP 0
VFN FOLD FN 0

* inputs at the held common mode through 50 ohm, one differential source a pair
VAP SAP 0 DC {vcm} AC 0.5
VAN SAN 0 DC {vcm} AC 0.5 180
VBP SBP 0 DC {vcm} AC 0
VBN SBN 0 DC {vcm} AC 0 180
RAP SAP AP 50
RAN SAN AN 50
RBP SBP BP 50
RBN SBN BN 50

* tails: 160 uA into a 4-unit diode, 18 units a pair, as the mux's tail mirror
ITS AVDD TS 160u
XMTD TS TS 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=4 $ tail mirror diode, 4 units
XMTA TA TS 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=18 $ 18 units, 0.72 mA
XMTB TB TS 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=18 $ same as XMTA

* compensation current into the centre of each R_C
ISA AVDD SA 20u
ISB AVDD SB 20u

XCORE AVDD 0 AP AN BP BN FP FN TA TB SA SB mux_core

.control
set num_threads=1
save i(vfp) i(vfn) v(ta) v(tb)
op
let idle_a = v(ta)
let idle_b = v(tb)
echo "tail_a_v = $&idle_a"
echo "tail_b_v = $&idle_b"

ac lin 1 1meg 1meg
let gm_a_ms = 1000 * real(abs(i(vfn) - i(vfp)))
alter @vap[acmag]=0
alter @van[acmag]=0
alter @vbp[acmag]=0.5
alter @vbn[acmag]=0.5
ac lin 1 1meg 1meg
let gm_a_ms = ac1.gm_a_ms
let gm_b_ms = 1000 * real(abs(i(vfn) - i(vfp)))
let mismatch = 200 * abs(gm_a_ms - gm_b_ms) / (gm_a_ms + gm_b_ms)
echo "gm_a_ms = $&gm_a_ms"
echo "gm_b_ms = $&gm_b_ms"
echo "gm_mismatch_pct = $&mismatch"
.endc

.end
