* residue: whole channel, a full-scale pulse confined to one period, then two empty periods, each half
.include "$ROOT/benches/lib/channel.sp"
.include "$ROOT/tests/cases/residue.pwl.sp"
xpmt inp inn pmt_residue

.control
set num_threads=1
set xtrtol=5
option method=trap
option rshunt=1e9
save v(outp) v(outn)

* samples of periods 8 and 10 (half A) and 13 and 15 (half B)
tran 1n 555n
let vod = v(outp) - v(outn)
meas tran s_a_next find vod at=377.5n
meas tran s_a_ped find vod at=427.5n
meas tran s_b_next find vod at=502.5n
meas tran s_b_ped find vod at=552.5n
let residue_a_pct = 100 * abs(s_a_next - s_a_ped) / 2
let residue_b_pct = 100 * abs(s_b_next - s_b_ped) / 2
print residue_a_pct residue_b_pct
.endc
.end
