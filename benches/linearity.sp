* linearity: whole channel, five charges in every third period for 105 periods, a line per half
.include "$ROOT/benches/lib/channel.sp"
.include "$ROOT/tests/cases/linearity.pwl.sp"
xpmt inp inn pmt_linearity

.control
set num_threads=1
save v(outp) v(outn)

* trim search on the first pulse of half A (10.2 pC)
tran 1n 228n
meas tran s3_pulse find v(outp,outn) at=177.5n
meas tran s3_ped find v(outp,outn) at=227.5n
let gain_code3_vpc = (s3_pulse - s3_ped) / 10.2
let code = floor((0.995 * gain_code3_vpc / 0.1 - 0.80) / 0.065 + 0.5)
if code < 0
  let code = 0
end
if code > 7
  let code = 7
end
print code
alterparam trim = $&code
reset

* the held sample of each pulse period, read in the next period
tran 1n 2730n
let k = 0
while k < 35
  let period = 3 * k
  let tread = 130e-9 + (period + 1) * 25e-9 + 22.5e-9
  meas tran sample_$&period find v(outp,outn) at=$&tread
  let k = k + 1
end
.endc
.end
