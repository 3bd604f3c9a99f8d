* offset: whole channel, zero input, pedestal of each half after start-up
.include "$ROOT/benches/lib/channel.sp"
.include "$ROOT/tests/cases/idle.pwl.sp"
xpmt inp inn pmt_idle

.control
set num_threads=1
set xtrtol=5
option method=trap
option rshunt=1e9
save v(outp) v(outn)

* Half B's period 7 against half A's periods 6 and 8 on either side, at trim code 3. The channel has
* started by period 6, and the mean of the two A samples cancels what drift is left.
tran 1n 380n
let vod = v(outp) - v(outn)
meas tran ped_a_before find vod at=327.5n
meas tran ped_b find vod at=352.5n
meas tran ped_a_after find vod at=377.5n
.endc
.end
