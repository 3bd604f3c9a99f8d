* offset: whole channel, zero input, pedestal of each half after start-up
.include "$ROOT/benches/lib/channel.sp"
.include "$ROOT/tests/cases/idle.pwl.sp"
xpmt inp inn pmt_idle

.control
set num_threads=1
set xtrtol=4
save v(outp) v(outn)

* half A's period 2 and half B's period 3, at trim code 3
tran 1n 255n
let vod = v(outp) - v(outn)
meas tran ped_a find vod at=227.5n
meas tran ped_b find vod at=252.5n
.endc
.end
