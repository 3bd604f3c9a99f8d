* collector-emitter voltage of every npn13G2 group over the whole run; .include inside a control block after tran
* Each group leaves its waveform as wvce_GROUP and its peak as vce_GROUP.
let wvce_gm_p = v(xdut.xgm.cp) - v(xdut.xgm.ep)
let wvce_gm_n = v(xdut.xgm.cn) - v(xdut.xgm.en)
let wvce_1_inta = v(xdut.xinta.xota.c1) - v(xdut.xinta.xota.e1)
let wvce_2_inta = v(xdut.xinta.xota.c2) - v(xdut.xinta.xota.e2)
let wvce_1_intb = v(xdut.xintb.xota.c1) - v(xdut.xintb.xota.e1)
let wvce_2_intb = v(xdut.xintb.xota.c2) - v(xdut.xintb.xota.e2)
let wvce_1_tha = v(xdut.xtha.xota.c1) - v(xdut.xtha.xota.e1)
let wvce_2_tha = v(xdut.xtha.xota.c2) - v(xdut.xtha.xota.e2)
let wvce_1_thb = v(xdut.xthb.xota.c1) - v(xdut.xthb.xota.e1)
let wvce_2_thb = v(xdut.xthb.xota.c2) - v(xdut.xthb.xota.e2)
let wvce_mux_ap = v(xdut.xmux.fn) - v(xdut.xmux.xcore.eap)
let wvce_mux_an = v(xdut.xmux.fp) - v(xdut.xmux.xcore.ean)
let wvce_mux_bp = v(xdut.xmux.fn) - v(xdut.xmux.xcore.ebp)
let wvce_mux_bn = v(xdut.xmux.fp) - v(xdut.xmux.xcore.ebn)
let wvce_dummy_ap = v(xdut.xmux.fp) - v(xdut.xmux.xcore.xa)
let wvce_dummy_an = v(xdut.xmux.fn) - v(xdut.xmux.xcore.xa)
let wvce_dummy_bp = v(xdut.xmux.fp) - v(xdut.xmux.xcore.xb)
let wvce_dummy_bn = v(xdut.xmux.fn) - v(xdut.xmux.xcore.xb)
foreach group gm_p gm_n 1_inta 2_inta 1_intb 2_intb 1_tha 2_tha 1_thb 2_thb mux_ap mux_an mux_bp mux_bn dummy_ap dummy_an dummy_bp dummy_bn
  meas tran vce_$group max wvce_$group
end
