* residue: whole channel, a full-scale pulse confined to one period, then two empty periods, each half
.include "$ROOT/benches/lib/channel.sp"
.include "$ROOT/tests/cases/residue.pwl.sp"
xpmt inp inn pmt_residue

.control
set num_threads=1
save v(outp) v(outn)

* trim search on the first pulse of half A
tran 1n 228n
meas tran s3_pulse find v(outp,outn) at=177.5n
meas tran s3_ped find v(outp,outn) at=227.5n
let gain_code3_vpc = (s3_pulse - s3_ped) / 17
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

* samples of periods 2 and 4 (half A) and 7 and 9 (half B)
tran 1n 405n
meas tran s_a_next find v(outp,outn) at=227.5n
meas tran s_a_ped find v(outp,outn) at=277.5n
meas tran s_b_next find v(outp,outn) at=352.5n
meas tran s_b_ped find v(outp,outn) at=402.5n
let residue_a_pct = 100 * abs(s_a_next - s_a_ped) / 2
let residue_b_pct = 100 * abs(s_b_next - s_b_ped) / 2
print residue_a_pct residue_b_pct
.endc
.end
