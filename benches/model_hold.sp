* model_hold: whole channel, a charge sweep of each half read at the track-and-hold outputs and at the output
.include "$ROOT/benches/lib/channel.sp"
.include "$ROOT/tests/cases/model_hold.pwl.sp"
xpmt inp inn pmt_model_hold

.control
set num_threads=1
set xtrtol=5
option method=trap
option rshunt=1e9
save v(outp) v(outn) v(xdut.hap) v(xdut.han) v(xdut.hbp) v(xdut.hbn) v(xdut.vref)

* the sample of period p is read in period p + 1, 22.5 ns after its start; A integrates the even periods
tran 1n 755n
let vod = v(outp) - v(outn)
let held_a = v(xdut.hap) - v(xdut.han)
let held_b = v(xdut.hbp) - v(xdut.hbn)
let common_a = (v(xdut.hap) + v(xdut.han)) / 2
let common_b = (v(xdut.hbp) + v(xdut.hbn)) / 2
let vref = v(xdut.vref)
let p = 6
while p < 24
  let tread = 130e-9 + (p + 1) * 25e-9 + 22.5e-9
  meas tran out_$&p find vod at=$&tread
  meas tran held_$&p find held_a at=$&tread
  let p = p + 1
  let tread = 130e-9 + (p + 1) * 25e-9 + 22.5e-9
  meas tran out_$&p find vod at=$&tread
  meas tran held_$&p find held_b at=$&tread
  let p = p + 1
end
meas tran common_a_v find common_a at=177.5n
meas tran common_b_v find common_b at=202.5n
meas tran vref_v find vref at=177.5n
.endc
.end
