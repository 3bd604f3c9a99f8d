* phases: sequencer, logic buffers and both phase drivers with switch-gate loads

.include "$ROOT/spice/logic.sp"

.csparam vhalf = {vdd/2}
.csparam vlow = {0.1*vdd}
.csparam vhigh = {0.9*vdd}
.csparam dhalf = {dvdd/2}

* supplies
* The drivers have their own AVDD source so their current can be read alone.
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref ref 0 1.9

* clock and reset through 50 ohm
* The sequencer's input bridge sees a crossing only at an analog time point, so
* each edge has corners 2.5 ps either side of the DVDD/2 threshold. The edge is
* then found within 2.5 ps whatever the time step, and no window inherits it.
vclk clk_src 0 pwl(0 0 0.2475n {0.495*dvdd} 0.2525n {0.505*dvdd} 0.5n {dvdd}
+ 12.5n {dvdd} 12.7475n {0.505*dvdd} 12.7525n {0.495*dvdd} 13n 0 25n 0 r=0 td=5n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 47n 0 47.2475n {0.495*dvdd} 47.2525n {0.505*dvdd} 47.5n {dvdd})
rrst rst_src rst_n 50

* an unrelated node with its own time points, as the channel has, so the
* analog time steps fall differently against each clock edge
vbusy busy_src 0 sin(0 1 33.3Meg)
rbusy busy_src busy 1k
cbusy busy 0 1p

xlogic dvdd 0 clk rst_n steer_a rst_a hold_a steer_b rst_b hold_b half sequencer_logic

xdriver_a avdd dvdd 0 avdd steer_a rst_a hold_a steer_o_a steer_on_a rst_o_a rst_on_a clear_a clear_n_a
+ az_a az_n_a trk_a trk_n_a flip_a flip_n_a sel_a phase_driver
xdriver_b avdd dvdd 0 0 steer_b rst_b hold_b steer_o_b steer_on_b rst_o_b rst_on_b clear_b clear_n_b
+ az_b az_n_b trk_b trk_n_b flip_b flip_n_b sel_b phase_driver

* switch gate loads
* Gates of hv transmission gates with their channels on 1.9 V, 4 um long so
* the area gives the capacitance (0.3 pF steer and reset, 0.1 pF hold
* switches, 0.2 pF select, 0.05 and 0.1 pF for the two clear switches).
.subckt gate_load x x_n ref avdd wn=40u wp=33u
xn ref x ref 0 sg13_hv_nmos w={wn} l=4u ng=1 m=1
xp ref x_n ref avdd sg13_hv_pmos w={wp} l=4u ng=1 m=1
.ends gate_load

xload_steer_a steer_o_a steer_on_a ref avdd gate_load
xload_rst_a rst_o_a rst_on_a ref avdd gate_load
xload_clear_a clear_a clear_n_a ref avdd gate_load wn=6u wp=11u
xload_az_a az_a az_n_a ref avdd gate_load wn=13u wp=11u
xload_trk_a trk_a trk_n_a ref avdd gate_load wn=13u wp=11u
xload_flip_a flip_a flip_n_a ref avdd gate_load wn=13u wp=11u
xload_sel_a ref sel_a ref 0 sg13_hv_nmos w=26u l=4u ng=1 m=1

xload_steer_b steer_o_b steer_on_b ref avdd gate_load
xload_rst_b rst_o_b rst_on_b ref avdd gate_load
xload_clear_b clear_b clear_n_b ref avdd gate_load wn=6u wp=11u
xload_az_b az_b az_n_b ref avdd gate_load wn=13u wp=11u
xload_trk_b trk_b trk_n_b ref avdd gate_load wn=13u wp=11u
xload_flip_b flip_b flip_n_b ref avdd gate_load wn=13u wp=11u
xload_sel_b ref sel_b ref 0 sg13_hv_nmos w=26u l=4u ng=1 m=1

.control
set num_threads=1
save clk hold_a hold_b vavdd#branch
+ steer_o_a steer_on_a rst_o_a rst_on_a clear_a clear_n_a az_a az_n_a trk_a trk_n_a flip_a flip_n_a sel_a
+ steer_o_b steer_on_b rst_o_b rst_on_b clear_b clear_n_b az_b az_n_b trk_b trk_n_b flip_b flip_n_b sel_b
tran 1n 460n

* Both halves are read after 120 ns. A releases its hold at 130 ns and takes
* it again at 155 ns, B the other way round, so each crossing below is the
* first one after 120 ns.
foreach h a b
  meas tran az_f_$h when v(az_$h)=$&vhalf fall=1 td=120n
  meas tran az_r_$h when v(az_$h)=$&vhalf rise=1 td=120n
  meas tran azn_f_$h when v(az_n_$h)=$&vhalf fall=1 td=120n
  meas tran azn_r_$h when v(az_n_$h)=$&vhalf rise=1 td=120n
  meas tran trk_f_$h when v(trk_$h)=$&vhalf fall=1 td=120n
  meas tran trk_r_$h when v(trk_$h)=$&vhalf rise=1 td=120n
  meas tran trkn_f_$h when v(trk_n_$h)=$&vhalf fall=1 td=120n
  meas tran trkn_r_$h when v(trk_n_$h)=$&vhalf rise=1 td=120n
  meas tran flip_f_$h when v(flip_$h)=$&vhalf fall=1 td=120n
  meas tran flip_r_$h when v(flip_$h)=$&vhalf rise=1 td=120n
  meas tran flipn_f_$h when v(flip_n_$h)=$&vhalf fall=1 td=120n
  meas tran flipn_r_$h when v(flip_n_$h)=$&vhalf rise=1 td=120n
  meas tran sel_f_$h when v(sel_$h)=$&vhalf fall=1 td=120n
  meas tran sel_r_$h when v(sel_$h)=$&vhalf rise=1 td=120n
  meas tran st_f_$h when v(steer_o_$h)=$&vhalf fall=1 td=120n
  meas tran st_r_$h when v(steer_o_$h)=$&vhalf rise=1 td=120n
  meas tran stn_f_$h when v(steer_on_$h)=$&vhalf fall=1 td=120n
  meas tran stn_r_$h when v(steer_on_$h)=$&vhalf rise=1 td=120n
end

* gaps
* A switch pair counts as open only once both gates have crossed, and as
* closing from the first gate that crosses.
foreach h a b
  let az_open = (az_f_$h + azn_r_$h + abs(az_f_$h - azn_r_$h))/2
  let trk_open_first = (trk_f_$h + trkn_r_$h - abs(trk_f_$h - trkn_r_$h))/2
  let trk_open = (trk_f_$h + trkn_r_$h + abs(trk_f_$h - trkn_r_$h))/2
  let flip_close_first = (flip_r_$h + flipn_f_$h - abs(flip_r_$h - flipn_f_$h))/2
  let flip_close = (flip_r_$h + flipn_f_$h + abs(flip_r_$h - flipn_f_$h))/2
  let flip_open = (flip_f_$h + flipn_r_$h + abs(flip_f_$h - flipn_r_$h))/2
  let release = (flip_open + sel_f_$h + abs(flip_open - sel_f_$h))/2
  let trk_close_first = (trk_r_$h + trkn_f_$h - abs(trk_r_$h - trkn_f_$h))/2
  let trk_close = (trk_r_$h + trkn_f_$h + abs(trk_r_$h - trkn_f_$h))/2
  let az_close_first = (az_r_$h + azn_f_$h - abs(az_r_$h - azn_f_$h))/2
  let gap_az_trk_$h = (trk_open_first - az_open)*1e12
  let gap_trk_flip_$h = (flip_close_first - trk_open)*1e12
  let gap_flip_sel_$h = (sel_r_$h - flip_close)*1e12
  let gap_flip_trk_$h = (trk_close_first - release)*1e12
  let gap_trk_az_$h = (az_close_first - trk_close)*1e12
end
* first step of the reset
* A's reset opens at 167.5 ns and B's at 142.5 ns. The clear switches may close
* only once the integrate switches are open, and must be open again before the
* reset ends.
let k = 0
foreach h a b
  let tstart = 160e-9 - 25e-9*k
  meas tran ro_r_$h when v(rst_o_$h)=$&vhalf rise=1 td=$&tstart
  meas tran ron_f_$h when v(rst_on_$h)=$&vhalf fall=1 td=$&tstart
  meas tran ro_f_$h when v(rst_o_$h)=$&vhalf fall=1 td=$&tstart
  meas tran ron_r_$h when v(rst_on_$h)=$&vhalf rise=1 td=$&tstart
  meas tran cl_r_$h when v(clear_$h)=$&vhalf rise=1 td=$&tstart
  meas tran cl_f_$h when v(clear_$h)=$&vhalf fall=1 td=$&tstart
  meas tran cln_f_$h when v(clear_n_$h)=$&vhalf fall=1 td=$&tstart
  meas tran cln_r_$h when v(clear_n_$h)=$&vhalf rise=1 td=$&tstart
  let int_open = (ro_r_$h + ron_f_$h + abs(ro_r_$h - ron_f_$h))/2
  let clear_close_first = (cl_r_$h + cln_f_$h - abs(cl_r_$h - cln_f_$h))/2
  let clear_open = (cl_f_$h + cln_r_$h + abs(cl_f_$h - cln_r_$h))/2
  let rst_end_first = (ro_f_$h + ron_r_$h - abs(ro_f_$h - ron_r_$h))/2
  let gap_rst_clear_$h = (clear_close_first - int_open)*1e12
  let gap_clear_end_$h = (rst_end_first - clear_open)*1e12
  let clear_ns_$h = (cl_f_$h - cl_r_$h)*1e9
  let clear_n_ns_$h = (cln_r_$h - cln_f_$h)*1e9
  let k = k + 1
end
let clears = vector(4)
let clears[0] = clear_ns_a
let clears[1] = clear_n_ns_a
let clears[2] = clear_ns_b
let clears[3] = clear_n_ns_b

let gaps = vector(14)
let gaps[0] = gap_az_trk_a
let gaps[1] = gap_trk_flip_a
let gaps[2] = gap_flip_sel_a
let gaps[3] = gap_flip_trk_a
let gaps[4] = gap_trk_az_a
let gaps[5] = gap_az_trk_b
let gaps[6] = gap_trk_flip_b
let gaps[7] = gap_flip_sel_b
let gaps[8] = gap_flip_trk_b
let gaps[9] = gap_trk_az_b
let gaps[10] = gap_rst_clear_a
let gaps[11] = gap_clear_end_a
let gaps[12] = gap_rst_clear_b
let gaps[13] = gap_clear_end_b

* complement skew, half A
let skews = vector(8)
let skews[0] = abs(az_f_a - azn_r_a)
let skews[1] = abs(az_r_a - azn_f_a)
let skews[2] = abs(trk_f_a - trkn_r_a)
let skews[3] = abs(trk_r_a - trkn_f_a)
let skews[4] = abs(flip_f_a - flipn_r_a)
let skews[5] = abs(flip_r_a - flipn_f_a)
let skews[6] = abs(st_f_a - stn_r_a)
let skews[7] = abs(st_r_a - stn_f_a)

* steering overlap, B to A at 130 ns and A to B at 155 ns
let a_break = (st_f_a + stn_r_a - abs(st_f_a - stn_r_a))/2
let b_make = (st_r_b + stn_f_b + abs(st_r_b - stn_f_b))/2
let b_break = (st_f_b + stn_r_b - abs(st_f_b - stn_r_b))/2
let a_make = (st_r_a + stn_f_a + abs(st_r_a - stn_f_a))/2
let overlap_a_b = (a_break - b_make)*1e12
let overlap_b_a = (b_break - a_make)*1e12
let overlaps = vector(2)
let overlaps[0] = overlap_a_b
let overlaps[1] = overlap_b_a

* select delay from the CLK edge that opens the window
meas tran clk_r when v(clk)=$&dhalf rise=1 td=150n
let sel_delay_ns = (sel_r_a - clk_r)*1e9

* edges, 10 to 90 percent, half A
let edges = vector(26)
let k = 0
foreach s steer_o_a steer_on_a rst_o_a rst_on_a clear_a clear_n_a az_a az_n_a trk_a trk_n_a flip_a flip_n_a sel_a
  meas tran tr trig v($s) val=$&vlow rise=1 td=100n targ v($s) val=$&vhigh rise=1 td=100n
  meas tran tf trig v($s) val=$&vhigh fall=1 td=100n targ v($s) val=$&vlow fall=1 td=100n
  let edges[k] = tr
  let edges[k+1] = tf
  let k = k + 2
end

* state while RST_N is low
* Every switch control must sit within 10% of its rail: reset closed, C_F's
* clear switch open, AZ and TRK closed, FLIP open, SEL low, the gm steered into A.
let held = 0
foreach s rst_o_a rst_o_b clear_n_a clear_n_b az_a az_b trk_a trk_b flip_n_a flip_n_b steer_o_a steer_on_b
  meas tran level find v($s) at=40n
  if level > $&vhigh
    let held = held + 1
  end
end
foreach s rst_on_a rst_on_b clear_a clear_b az_n_a az_n_b trk_n_a trk_n_b flip_a flip_b sel_a sel_b steer_on_a steer_o_b
  meas tran level find v($s) at=40n
  if level < $&vlow
    let held = held + 1
  end
end
let reset_state_errors = 26 - held

* driver current over two whole cycles
meas tran idd_avg avg vavdd#branch from=105n to=205n


* window lengths
* Every steering window must last one period whatever the analog time step,
* so the co-simulated edges must not inherit it. Six windows of each half.
let widths = vector(12)
let k = 0
while k < 6
  let n = k + 1
  meas tran w_rise_a when v(steer_o_a)=$&vhalf rise=$&n td=120n
  meas tran w_fall_a when v(steer_o_a)=$&vhalf fall=$&n td=121n
  meas tran w_rise_b when v(steer_o_b)=$&vhalf rise=$&n td=140n
  meas tran w_fall_b when v(steer_o_b)=$&vhalf fall=$&n td=141n
  let widths[k] = w_fall_a - w_rise_a
  let widths[k + 6] = w_fall_b - w_rise_b
  let k = k + 1
end
let window_spread_ps = (vecmax(widths) - vecmin(widths))*1e12

let min_gap_ps = vecmin(gaps)
let clear_min_ns = vecmin(clears)
let clear_max_ns = vecmax(clears)
let overlap_ps = vecmin(overlaps)
let skew_max_ps = vecmax(skews)*1e12
let edge_max_ps = vecmax(edges)*1e12
let idd_pd_ma = -idd_avg*1e3
print gap_az_trk_a gap_trk_flip_a gap_flip_sel_a gap_flip_trk_a gap_trk_az_a
print gap_az_trk_b gap_trk_flip_b gap_flip_sel_b gap_flip_trk_b gap_trk_az_b
print gap_rst_clear_a gap_clear_end_a gap_rst_clear_b gap_clear_end_b
print overlap_a_b overlap_b_a
print min_gap_ps
print clear_min_ns
print clear_max_ns
print overlap_ps
print idd_pd_ma
print skew_max_ps
print edge_max_ps
print sel_delay_ns
print reset_state_errors
print window_spread_ps
.endc

.end
