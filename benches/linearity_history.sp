* linearity_history: whole channel, each half's charges 1 to 17 pC in an order that changes their history, a line per half
.include "$ROOT/benches/lib/channel.sp"
.include "$ROOT/tests/cases/linearity_history.pwl.sp"
xpmt inp inn pmt_linearity_history

* Largest time step and tolerances, which signoff sim --at can sweep. At slow_cold a run at 25 ps gives each
* half's deviation within 0.001 % FS of this step's.
.param tmax=50p reltol=1e-3 xtrtol=3
.csparam tmax={tmax}
.csparam reltol={reltol}
.csparam xtrtol={xtrtol}
.csparam vhalf={vdd/2}

.control
set num_threads=1
set xtrtol=$&xtrtol
option reltol=$&reltol
save v(outp) v(outn) v(xdut.sa) v(xdut.sb)

tran 1n 2955n 0 $&tmax
let tmax_ps = tmax * 1e12
print tmax_ps
rusage traniter tranpoints

* steering change after the CLK edges at 280 and 305 ns
meas tran steer_a when v(xdut.sa)=$&vhalf cross=1 td=279n
meas tran steer_b when v(xdut.sb)=$&vhalf cross=1 td=304n
let steer_delay_a_ns = (steer_a - 280e-9) * 1e9
let steer_delay_b_ns = (steer_b - 305e-9) * 1e9
print steer_delay_a_ns
print steer_delay_b_ns

* every held sample from period 6 on, read 22.5 ns into the next period
let vod = v(outp) - v(outn)
let period = 6
while period < 112
  let tread = 130e-9 + (period + 1) * 25e-9 + 22.5e-9
  meas tran sample_$&period find vod at=$&tread
  let period = period + 1
end
.endc
.end
