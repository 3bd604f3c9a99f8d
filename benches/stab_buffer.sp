* stab_buffer: loop gain of one output buffer into 5 pF

* The buffer closes its loop inside the cell (OUT drives the gate of its own inverting input), so the
* loop cannot be opened from outside. For a unity follower the closed-loop transfer is H = T / (1 + T),
* and we recover the loop gain as T = H / (1 - H). The mirror pole of the input pair makes this an estimate.

VDD AVDD 0 {vdd}
IB AVDD IB 20u
VIN SRC 0 dc 1.4 ac 1
RIN SRC IN 50
XBUF AVDD 0 IN OUT IB buffer
CL OUT 0 5p

.control
set num_threads=1
ac dec 50 1e4 1e10
let h = v(out) / v(in)
let t = h / (1 - h)
let mag = db(t)
let ph = 180 / pi * cph(t)
meas ac fu_hz when mag=0
meas ac phase find ph when mag=0
meas ac dc_gain_db find mag at=1e4
let pm = 180 + phase
echo "pm_deg = $&pm"
.endc
.end
