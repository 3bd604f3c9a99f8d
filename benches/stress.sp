* stress: supply ramp with RST_N low, release, idle, then full-scale and twice full-scale pulses; every npn13G2's Vce
.include "$ROOT/benches/lib/channel.sp"
.include "$ROOT/tests/cases/stress.pwl.sp"
xpmt inp inn pmt_stress

* supplies ramp over 200 ns from zero and reach 95% at 190 ns; RST_N is released at 300 ns, so A integrates from 330 ns
.param ramp_from=0 tramp=200n trelease=300n

.control
set num_threads=1
* Damped trapezoidal integration at xtrtol 5 with 1 Gohm from every node to ground (in place of the header's
* 1e12 ohm): a run that goes through takes about half as long as one that stops and goes on at gear (329 to 357 s
* against 603 to 694 s in the local .ci/run on 757a328). It stops with "timestep too small" on an npn in some runs
* (fast_hot, and tt at -40 C); the bench is a command (benches/lib/trimmed.tcl), so such a run goes again at gear,
* xtrtol 3, with which every run went through (note on whole-channel runs that stop with "timestep too small").
set xtrtol=5
option method=trap xmu=0.45
option rshunt=1e9
save v(outp) v(outn) v(xdut.vref)
.include "$ROOT/benches/lib/vce_save.sp"
tran 1n 1355n
let vod = v(outp) - v(outn)

.include "$ROOT/benches/lib/vce_measure.sp"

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

* start-up of the self-biased reference: the last time VREF crosses 99 % of its value at the end of the run, from
* the start of the supply ramp (the supplies reach 95 % at 190 ns)
meas tran vref_end_v find v(xdut.vref) at=1350n
let vref_low = 0.99 * vref_end_v
meas tran vref_up_s when v(xdut.vref)=$&vref_low cross=last
let vref_up_us = 1e6 * vref_up_s
print vref_up_us
.endc
.end
