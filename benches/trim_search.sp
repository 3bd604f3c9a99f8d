* trim search: gain of half A at one trim code from one mid-scale pulse
.include "$ROOT/benches/lib/channel.sp"
.include "$ROOT/tests/cases/trim_search.pwl.sp"
xpmt inp inn pmt_trim_search

.control
set num_threads=1
set xtrtol=5
option method=trap
option rshunt=1e9
save v(outp) v(outn)
tran 1n 380n
let vod = v(outp) - v(outn)
meas tran s_pulse find vod at=327.5n
meas tran s_ped find vod at=377.5n
let gain_vpc = (s_pulse - s_ped) / 8.5
print gain_vpc
.endc
.end
