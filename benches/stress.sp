* stress: supply ramp with RST_N low, release, idle, then full-scale and twice full-scale pulses; every npn13G2's Vce
.include "$ROOT/benches/lib/channel.sp"
.include "$ROOT/tests/cases/stress.pwl.sp"
xpmt inp inn pmt_stress

* supplies ramp over 200 ns from zero and reach 95% at 190 ns; RST_N is released at 300 ns, so A integrates from 330 ns
.param ramp_from=0 tramp=200n trelease=300n

.control
set num_threads=1
set xtrtol=3
save v(outp) v(outn)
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
.endc
.end
