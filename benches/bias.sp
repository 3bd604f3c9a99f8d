* bias: VREF, the PTAT output, their settling after a supply ramp and the damping of both loops

* supply ramped from zero in 20 ns, 20 uA into IBIAS
.param tramp=20n
vavdd avdd 0 pwl(0 0 {tramp} {vdd})
ibias avdd ibias 20u
xbias avdd 0 ibias vref ib_gm ib_inta ib_intb ib_tha ib_thb ib_mux ib_bufp ib_bufn ib_ped bias

* each output into a diode, the PTAT one through an ammeter
vgm ib_gm gm_load dc 0
xload_gm gm_load gm_load 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=2
xload_inta ib_inta ib_inta 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=2
xload_intb ib_intb ib_intb 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=2
xload_tha ib_tha ib_tha 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=2
xload_thb ib_thb ib_thb 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=2
xload_imux ib_mux ib_mux 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=2
xload_bufp ib_bufp ib_bufp 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=2
xload_bufn ib_bufn ib_bufn 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=2
xload_ped ib_ped ib_ped 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=2

* Steps of 0.5 uA into Q2's emitter at 3 us and into the CTAT node F at 4.5 us move each loop's
* operating point by about 5 %; the overshoot of its mirror gate shows the loop's damping.
iptat xbias.e2 0 pwl(0 0 3u 0 3.002u -0.5u)
ictat xbias.f 0 pwl(0 0 4.5u 0 4.502u -0.5u)

.control
set num_threads=1
save v(vref) v(avdd) v(xbias.pg) v(xbias.pc) i(vgm)
tran 0.5n 6u 0 1n

* settled values just before the first step
meas tran vref_v find v(vref) at=2.9u
meas tran ptat_ua_raw find i(vgm) at=2.9u
let ptat_ua = 1e6*ptat_ua_raw

* settling: from the start of the supply ramp until each output stays within 0.05 % of its settled value
let vref_error = abs(v(vref)/vref_v - 1)
let gm_error = abs(i(vgm)/ptat_ua_raw - 1)
meas tran t_vref when vref_error=5e-4 cross=last from=0 to=2.9u
meas tran t_gm when gm_error=5e-4 cross=last from=0 to=2.9u
let vref_settle_ns = 1e9*t_vref
let ibgm_settle_ns = 1e9*t_gm
let settle_ns = max(vref_settle_ns, ibgm_settle_ns)

* step responses: overshoot of each mirror gate against its final move
meas tran pg_before find v(xbias.pg) at=2.99u
meas tran pg_after find v(xbias.pg) at=4.45u
meas tran pg_peak min v(xbias.pg) from=3u to=4.45u
meas tran pg_peak_hi max v(xbias.pg) from=3u to=4.45u
let pg_move = pg_after - pg_before
let pg_90 = pg_before + 0.9*pg_move
meas tran t_pg90 when v(xbias.pg)=pg_90 cross=1 from=3u
let ptat_rise_ns = 1e9*(t_pg90 - 3u)
let ptat_overshoot_pct = 100*max((pg_peak - pg_after)/pg_move, (pg_peak_hi - pg_after)/pg_move)
meas tran pc_before find v(xbias.pc) at=4.49u
meas tran pc_after find v(xbias.pc) at=5.95u
meas tran pc_peak min v(xbias.pc) from=4.5u to=5.95u
meas tran pc_peak_hi max v(xbias.pc) from=4.5u to=5.95u
let pc_move = pc_after - pc_before
let pc_90 = pc_before + 0.9*pc_move
meas tran t_pc90 when v(xbias.pc)=pc_90 cross=1 from=4.5u
let ctat_rise_ns = 1e9*(t_pc90 - 4.5u)
let ctat_overshoot_pct = 100*max((pc_peak - pc_after)/pc_move, (pc_peak_hi - pc_after)/pc_move)
print vref_v ptat_ua vref_settle_ns ibgm_settle_ns settle_ns
print ptat_overshoot_pct ptat_rise_ns ctat_overshoot_pct ctat_rise_ns
.endc
.end
