* function: whole channel, a mid-scale pulse into each half, then idle
.include "$ROOT/benches/lib/channel.sp"
.include "$ROOT/tests/cases/function.pwl.sp"
xpmt inp inn pmt_function

.control
set num_threads=1
set xtrtol=5
option method=trap
option rshunt=1e9
save v(outp) v(outn) i(vavdd)

tran 1n 585n
let vod = v(outp) - v(outn)
meas tran s_a_pulse find vod at=327.5n
meas tran s_a_ped find vod at=377.5n
meas tran s_b_pulse find vod at=402.5n
meas tran s_b_ped find vod at=452.5n
meas tran iavdd avg i(vavdd) from=455n to=580n
let idd_ma = -1000 * iavdd
let q_mid_pc = 8.5
print idd_ma q_mid_pc
.endc
.end
