* plot_residue: whole channel, the held sample of every period around a full-scale pulse in each half
.include "$ROOT/benches/lib/channel.sp"
.include "$ROOT/tests/cases/plot_residue.pwl.sp"
xpmt inp inn pmt_plot_residue

.control
set num_threads=1
set xtrtol=5
option method=trap
option rshunt=1e9
save v(outp) v(outn)

* held sample of each period, read 22.5 ns into the next one; A takes the pulse of period 10, B that of 19
tran 1n 855n
let vod = v(outp) - v(outn)
let k = 0
while k < 28
  let tread = 130e-9 + (k + 1) * 25e-9 + 22.5e-9
  meas tran sample_$&k find vod at=$&tread
  let k = k + 1
end
.endc
.end
