* stress: supply ramp with RST_N low, release, idle, then full-scale and twice full-scale pulses; every npn13G2's Vce
.include "$ROOT/benches/lib/channel.sp"
.include "$ROOT/tests/cases/stress.pwl.sp"
xpmt inp inn pmt_stress

* supplies ramp over 200 ns from zero and reach 95% at 190 ns; RST_N is released at 300 ns, so A integrates from 330 ns
.param ramp_from=0 tramp=200n trelease=300n

.control
set num_threads=1
set xtrtol=7
save v(outp) v(outn)
+ v(xdut.xgm.cp) v(xdut.xgm.ep) v(xdut.xgm.cn) v(xdut.xgm.en)
+ v(xdut.xinta.xota.c1) v(xdut.xinta.xota.e1) v(xdut.xinta.xota.c2) v(xdut.xinta.xota.e2)
+ v(xdut.xintb.xota.c1) v(xdut.xintb.xota.e1) v(xdut.xintb.xota.c2) v(xdut.xintb.xota.e2)
+ v(xdut.xtha.xota.c1) v(xdut.xtha.xota.e1) v(xdut.xtha.xota.c2) v(xdut.xtha.xota.e2)
+ v(xdut.xthb.xota.c1) v(xdut.xthb.xota.e1) v(xdut.xthb.xota.c2) v(xdut.xthb.xota.e2)
+ v(xdut.xmux.fp) v(xdut.xmux.fn)
+ v(xdut.xmux.xcore.eap) v(xdut.xmux.xcore.ean) v(xdut.xmux.xcore.ebp) v(xdut.xmux.xcore.ebn)
+ v(xdut.xmux.xcore.xa) v(xdut.xmux.xcore.xb)
tran 1n 1355n
let vod = v(outp) - v(outn)

* collector-emitter voltage of every npn13G2 group over the whole run
let wvce_gm_p = v(xdut.xgm.cp) - v(xdut.xgm.ep)
meas tran vce_gm_p max wvce_gm_p
let wvce_gm_n = v(xdut.xgm.cn) - v(xdut.xgm.en)
meas tran vce_gm_n max wvce_gm_n
let wvce_inta_1 = v(xdut.xinta.xota.c1) - v(xdut.xinta.xota.e1)
meas tran vce_inta_1 max wvce_inta_1
let wvce_inta_2 = v(xdut.xinta.xota.c2) - v(xdut.xinta.xota.e2)
meas tran vce_inta_2 max wvce_inta_2
let wvce_intb_1 = v(xdut.xintb.xota.c1) - v(xdut.xintb.xota.e1)
meas tran vce_intb_1 max wvce_intb_1
let wvce_intb_2 = v(xdut.xintb.xota.c2) - v(xdut.xintb.xota.e2)
meas tran vce_intb_2 max wvce_intb_2
let wvce_tha_1 = v(xdut.xtha.xota.c1) - v(xdut.xtha.xota.e1)
meas tran vce_tha_1 max wvce_tha_1
let wvce_tha_2 = v(xdut.xtha.xota.c2) - v(xdut.xtha.xota.e2)
meas tran vce_tha_2 max wvce_tha_2
let wvce_thb_1 = v(xdut.xthb.xota.c1) - v(xdut.xthb.xota.e1)
meas tran vce_thb_1 max wvce_thb_1
let wvce_thb_2 = v(xdut.xthb.xota.c2) - v(xdut.xthb.xota.e2)
meas tran vce_thb_2 max wvce_thb_2
let wvce_mux_ap = v(xdut.xmux.fn) - v(xdut.xmux.xcore.eap)
meas tran vce_mux_ap max wvce_mux_ap
let wvce_mux_an = v(xdut.xmux.fp) - v(xdut.xmux.xcore.ean)
meas tran vce_mux_an max wvce_mux_an
let wvce_mux_bp = v(xdut.xmux.fn) - v(xdut.xmux.xcore.ebp)
meas tran vce_mux_bp max wvce_mux_bp
let wvce_mux_bn = v(xdut.xmux.fp) - v(xdut.xmux.xcore.ebn)
meas tran vce_mux_bn max wvce_mux_bn
let wvce_dummy_ap = v(xdut.xmux.fp) - v(xdut.xmux.xcore.xa)
meas tran vce_dummy_ap max wvce_dummy_ap
let wvce_dummy_an = v(xdut.xmux.fn) - v(xdut.xmux.xcore.xa)
meas tran vce_dummy_an max wvce_dummy_an
let wvce_dummy_bp = v(xdut.xmux.fp) - v(xdut.xmux.xcore.xb)
meas tran vce_dummy_bp max wvce_dummy_bp
let wvce_dummy_bn = v(xdut.xmux.fn) - v(xdut.xmux.xcore.xb)
meas tran vce_dummy_bn max wvce_dummy_bn

* idle held samples of periods 0 to 10, read 22.5 ns into the next period
let k = 0
while k < 11
  let tread = 330e-9 + (k + 1) * 25e-9 + 22.5e-9
  meas tran idle_$&k find vod at=$&tread
  let k = k + 1
end

* the settled pedestals: idle periods 32 to 39, long after the last pulse
let k = 32
while k < 40
  let tread = 330e-9 + (k + 1) * 25e-9 + 22.5e-9
  meas tran late_$&k find vod at=$&tread
  let k = k + 1
end
.endc
.end
