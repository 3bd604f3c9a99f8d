* mux_headroom: npn and fold-source headroom over the input range

.include "$ROOT/spice/mux.sp"
.option rshunt=1e12

* The operating point does not converge at slow_cold (HBT self-heating), so the run starts
* from zero with uic and ramps the supply, bias and select over 0.5 us instead.
VDD AVDD 0 PWL(0 0 0.5u {vdd})
VREF VREF 0 PWL(0 0 0.5u 1.9)
IBM AVDD IBM PWL(0 0 0.5u 20u)
IBP AVDD IBP PWL(0 0 0.5u 20u)
IBN AVDD IBN PWL(0 0 0.5u 20u)
VSA SEL_A 0 PWL(0 0 0.5u {vdd})
VSB SEL_B 0 0

* Half A is ramped slowly through the track-and-hold output impedance, half B is held at the opposite full
* scale. The widest span, 1.275 V, is the largest input the track-and-hold presents at 2 x Qfs.
.param span=0.5
VD VD 0 PWL(0 0 0.8u 0 1.2u {-span} 3.2u {span})
EAP SAP 0 VOL='V(VREF) + V(VD) / 2'
EAN SAN 0 VOL='V(VREF) - V(VD) / 2'
RAP SAP AP 50
RAN SAN AN 50
EBP BP 0 VOL='V(VREF) * 1.69 / 1.9'
EBN BN 0 VOL='V(VREF) * 2.11 / 1.9'

XMUX AVDD 0 AP AN BP BN SEL_A SEL_B MP MN VREF IBM mux
XBUFP AVDD 0 MP OUTP IBP OUTP buffer
XBUFN AVDD 0 MN OUTN IBN OUTN buffer
CLP OUTP 0 5p
CLN OUTN 0 5p

.control
set num_threads=1
foreach span 0.5 0.7 1.275
  alterparam span=$span
  reset
  tran 2n 3.2u uic

  * selected pair, deselected pair, dummies; figures from 1.2 us on, after the start-up
  let vce_a = min(v(xmux.fn) - v(xmux.xcore.eap), v(xmux.fp) - v(xmux.xcore.ean))
  let vcx_a = max(v(xmux.fn) - v(xmux.xcore.eap), v(xmux.fp) - v(xmux.xcore.ean))
  let vcx_b = max(v(xmux.fn) - v(xmux.xcore.ebp), v(xmux.fp) - v(xmux.xcore.ebn))
  let vcx_d = max(max(v(xmux.fp), v(xmux.fn)) - v(xmux.xcore.xa), max(v(xmux.fp), v(xmux.fn)) - v(xmux.xcore.xb))
  let vcx = max(vcx_a, max(vcx_b, vcx_d))
  meas tran vce_min min vce_a from=1.2u to=3.2u
  meas tran vce_max max vcx from=1.2u to=3.2u
  meas tran vce_ramp max vcx from=0 to=1.2u

  * fold sources and cascodes
  let fold = min(v(avdd) - v(xmux.fp), v(avdd) - v(xmux.fn))
  let casc = min(v(xmux.fp) - v(mp), v(xmux.fn) - v(mn))
  let ftop = max(v(xmux.fp), v(xmux.fn))
  meas tran fold_min min fold from=1.2u to=3.2u
  meas tran casc_min min casc from=1.2u to=3.2u
  meas tran fold_top max ftop from=1.2u to=3.2u
  meas tran fold_idle find v(xmux.fp) at=0.79u
  * gain over the full scale, the differential output against the input at -0.5 V and +0.5 V
  let vo = v(outp) - v(outn)
  let t_low = 1.2u + 2u * ($span - 0.5) / (2 * $span)
  let t_high = 1.2u + 2u * ($span + 0.5) / (2 * $span)
  meas tran out_low find vo at=$&t_low
  meas tran out_high find vo at=$&t_high
  let gain = (out_high - out_low) / 1.0
  let tag = 1000 * $span
  echo "span_mv = $&tag"
  echo "vce_min_v = $&vce_min"
  echo "vce_max_v = $&vce_max"
  echo "fold_source_vds_min_v = $&fold_min"
  echo "cascode_vds_min_v = $&casc_min"
  echo "fold_node_idle_v = $&fold_idle"
  echo "vce_max_startup_v = $&vce_ramp"
  echo "fold_node_max_v = $&fold_top"
  echo "gain_fs = $&gain"
end
.endc
.end
