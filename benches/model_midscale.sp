* model_midscale: whole channel, one mid-scale pulse into each half, for the model's agreement
.include "$ROOT/benches/lib/channel.sp"
.include "model_midscale.pwl.sp"
xpmt inp inn pmt_model_midscale

.control
set num_threads=1
set xtrtol=5
option method=trap
option rshunt=1e9
save v(outp) v(outn)

* A's pulse in period 6, B's in period 9, so neither sample carries the other's tail
tran 1n 405n
let vod = v(outp) - v(outn)
meas tran s_a_pulse find vod at=327.5n
meas tran s_b_pulse find vod at=402.5n
.endc
.end
