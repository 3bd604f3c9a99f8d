* crosstalk: step on the deselected mux input

* The track-and-hold output is modelled as 50 ohm in series with 0.2 pF to ground on every mux input.
* The selected half sits at +0.21 V differential (half of the mux input full scale).
* The figure is the largest change of the buffered output in the 25 ns after the step, taken against the
* value just before the step, because the sampling instant can fall anywhere in that span.

.include "$ROOT/spice/mux.sp"

* The off npn13G2 carry no current, and their self-heating node gives NaN in the operating point without a tiny shunt.
.option rshunt=1e12

.param sel=1
.param t0=10n
.param vcm=1.9
.param vhalf=0.105
.param vstep=0.25

* supplies and bias
VDD AVDD 0 {vdd}
VREF VREF 0 {vcm}
IBM AVDD IBM 20u
IBP AVDD IBP 20u
IBN AVDD IBN 20u

* select levels, A when sel=1
VSA SEL_A 0 {sel*vdd}
VSB SEL_B 0 {(1-sel)*vdd}

* held half at mid-scale, stepped half from -0.5 V to +0.5 V differential with a 1 ns edge
VAP SAP 0 PWL(0 {vcm+sel*vhalf-(1-sel)*vstep} {t0} {vcm+sel*vhalf-(1-sel)*vstep} {t0+1n} {vcm+sel*vhalf+(1-sel)*vstep})
VAN SAN 0 PWL(0 {vcm-sel*vhalf+(1-sel)*vstep} {t0} {vcm-sel*vhalf+(1-sel)*vstep} {t0+1n} {vcm-sel*vhalf-(1-sel)*vstep})
VBP SBP 0 PWL(0 {vcm+(1-sel)*vhalf-sel*vstep} {t0} {vcm+(1-sel)*vhalf-sel*vstep} {t0+1n} {vcm+(1-sel)*vhalf+sel*vstep})
VBN SBN 0 PWL(0 {vcm-(1-sel)*vhalf+sel*vstep} {t0} {vcm-(1-sel)*vhalf+sel*vstep} {t0+1n} {vcm-(1-sel)*vhalf-sel*vstep})

* track-and-hold output impedance
RAP SAP AP 50
RAN SAN AN 50
RBP SBP BP 50
RBN SBN BN 50
CAP AP 0 0.2p
CAN AN 0 0.2p
CBP BP 0 0.2p
CBN BN 0 0.2p

* mux and buffers into the ADC driver
XMUX AVDD 0 AP AN BP BN SEL_A SEL_B MP MN VREF IBM mux
XBUFP AVDD 0 MP OUTP IBP OUTP buffer
XBUFN AVDD 0 MN OUTN IBN OUTN buffer
CLP OUTP 0 5p
CLN OUTN 0 5p

.control
set num_threads=1
save v(outp) v(outn) v(ap) v(an) v(bp) v(bn) v(xmux.fp) v(xmux.fn) v(xmux.xcore.eap) v(xmux.xcore.ean) v(xmux.xcore.ebp) v(xmux.xcore.ebn) v(xmux.xcore.xa) v(xmux.xcore.xb)
let worst_vbe = -10
let worst_vbc = -10
let xt = vector(2)

foreach side 1 0
  alterparam sel=$side
  reset
  tran 20p 35n

  let vo = v(outp) - v(outn)
  meas tran vbefore find vo at=9.9n
  let dvo = abs(vo - vbefore)
  meas tran peak max dvo from=10n to=35n
  meas tran atsample find dvo at=32.5n
  let xt[$side] = 100 * peak / 2
  let atmv = 1000 * atsample
  echo "sample_change_mv_$side = $&atmv"

  * off devices: pair of the other half and both dummy pairs
  if $side = 1
    let vberev = max(v(xmux.xcore.ebp) - v(bp), v(xmux.xcore.ebn) - v(bn))
    let vbcfwd = max(v(bp) - v(xmux.fn), v(bn) - v(xmux.fp))
  else
    let vberev = max(v(xmux.xcore.eap) - v(ap), v(xmux.xcore.ean) - v(an))
    let vbcfwd = max(v(ap) - v(xmux.fn), v(an) - v(xmux.fp))
  end
  let vberev = max(vberev, max(v(xmux.xcore.xa) - v(ap), v(xmux.xcore.xa) - v(an)))
  let vberev = max(vberev, max(v(xmux.xcore.xb) - v(bp), v(xmux.xcore.xb) - v(bn)))
  let vbcfwd = max(vbcfwd, max(v(ap) - v(xmux.fp), v(an) - v(xmux.fn)))
  let vbcfwd = max(vbcfwd, max(v(bp) - v(xmux.fp), v(bn) - v(xmux.fn)))
  let worst_vbe = max(worst_vbe, vecmax(vberev))
  let worst_vbc = max(worst_vbc, vecmax(vbcfwd))
end

let xa = xt[1]
let xb = xt[0]
echo "xtalk_a_pct = $&xa"
echo "xtalk_b_pct = $&xb"
echo "off_vbe_rev_v = $&worst_vbe"
echo "off_vbc_fwd_v = $&worst_vbc"
.endc
.end
