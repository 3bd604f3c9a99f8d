* function: whole channel, a mid-scale pulse into each half, then idle
.include "$ROOT/benches/lib/channel.sp"
.include "$ROOT/tests/cases/function.pwl.sp"
xpmt inp inn pmt_function

.control
set num_threads=1
save v(outp) v(outn) i(vavdd)

* trim search: one pulse at code 3, then the nearest code
tran 1n 228n
meas tran s3_pulse find v(outp,outn) at=177.5n
meas tran s3_ped find v(outp,outn) at=227.5n
let gain_code3_vpc = (s3_pulse - s3_ped) / 8.5
print gain_code3_vpc
let code = floor((0.995 * gain_code3_vpc / 0.1 - 0.80) / 0.065 + 0.5)
if code < 0
  let code = 0
end
if code > 7
  let code = 7
end
print code
alterparam trim = $&code
reset

tran 1n 435n
meas tran s_a_pulse find v(outp,outn) at=177.5n
meas tran s_a_ped find v(outp,outn) at=227.5n
meas tran s_b_pulse find v(outp,outn) at=252.5n
meas tran s_b_ped find v(outp,outn) at=302.5n
meas tran iavdd avg i(vavdd) from=305n to=430n
let idd_ma = -1000 * iavdd
let q_mid_pc = 8.5
print idd_ma q_mid_pc
.endc
.end
