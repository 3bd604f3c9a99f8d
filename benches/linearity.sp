* linearity: whole channel, five charges in every third period for 105 periods, a line per half
.include "$ROOT/benches/lib/channel.sp"
.include "$ROOT/tests/cases/linearity.pwl.sp"
xpmt inp inn pmt_linearity

.control
set num_threads=1
set xtrtol=5
option method=trap
option rshunt=1e9
save v(outp) v(outn)

* the held sample of each pulse period, read in the next period
tran 1n 2930n
let vod = v(outp) - v(outn)
let k = 0
while k < 35
  let period = 3 * k + 8
  let tread = 130e-9 + (period + 1) * 25e-9 + 22.5e-9
  meas tran sample_$&period find vod at=$&tread
  let k = k + 1
end
.endc
.end
