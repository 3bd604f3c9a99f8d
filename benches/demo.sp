* demo: whole channel at trim code 3 on a pulse train, printing every held sample
.include "$ROOT/benches/lib/channel.sp"
.include "$ROOT/tests/cases/demo.pwl.sp"
xpmt inp inn pmt_demo

.control
set num_threads=1
set xtrtol=5
option method=trap
option rshunt=1e9
save v(outp) v(outn) v(inp) v(inn) v(half)
tran 0.2n 530n
let vod = v(outp) - v(outn)

* held sample of each period, read 22.5 ns into the next one
let k = 0
while k < 15
  let tread = 130e-9 + (k + 1) * 25e-9 + 22.5e-9
  meas tran sample_$&k find vod at=$&tread
  let k = k + 1
end
let vid = v(inp) - v(inn)
wrdata demo.dat vod vid v(half)
.endc
.end
