* trim search: gain of half A at trim code 3 from one mid-scale pulse
.include "$ROOT/benches/lib/channel.sp"
.include "$ROOT/tests/cases/trim_search.pwl.sp"
xpmt inp inn pmt_trim_search

.control
set num_threads=1
set xtrtol=3
save v(outp) v(outn)
tran 1n 380n
let vod = v(outp) - v(outn)
meas tran s3_pulse find vod at=327.5n
meas tran s3_ped find vod at=377.5n
let gain_code3_vpc = (s3_pulse - s3_ped) / 8.5
print gain_code3_vpc
.endc
.end
