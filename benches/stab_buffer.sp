* stab_buffer: loop gain of one output buffer into 5 pF

* The loop is broken at the FB pin: 1 H from OUT keeps the DC operating point closed, and the test
* signal reaches FB through 1 F. The loop gain is -V(OUT)/V(FB). The input sits behind the mux output
* resistance, and the worst margin and gain over the input range are printed.

.param vin=1.4

VDD AVDD 0 {vdd}
IB AVDD IB 20u
VIN SRC 0 {vin}
RIN SRC IN 2.3k
CIN IN 0 40f

XBUF AVDD 0 IN OUT IB FB buffer
CL OUT 0 5p

* loop break
LB OUT FB 1
VAC INJ 0 dc 0 ac 1
CB INJ FB 1

.control
set num_threads=1
let pm_min = 360
let gain_min = 1000
let ugf_min = 1e12
foreach level 0.95 1.4 1.85
  alterparam vin=$level
  reset
  ac dec 50 1e3 3e9
  let loop = -v(out) / v(fb)
  let mag = db(loop)
  let ph = 180 / pi * unwrap(cph(loop))
  meas ac fu when mag=0
  meas ac phase find ph when mag=0
  meas ac gain find mag at=1e3
  let pm = 180 + phase
  echo "vin $level: ugf $&fu Hz, loop gain $&gain dB, pm $&pm deg"
  if pm < pm_min
    let pm_min = pm
  end
  if gain < gain_min
    let gain_min = gain
  end
  if fu < ugf_min
    let ugf_min = fu
  end
  destroy all
end
let ugf_mhz = ugf_min / 1e6
echo "pm_deg = $&pm_min"
echo "loop_gain_db = $&gain_min"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
