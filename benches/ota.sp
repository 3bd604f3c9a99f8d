Ota alone: input npn Vce across the input common mode, start-up from zero, output current into the reset

* supplies, reference and bias, all ramped from zero in 200 ns
Vdd avdd 0 pwl(0 0 200n {vdd})
Vcm vcm 0 pwl(0 0 200n 1.9)
Iib avdd ib pwl(0 0 200n 20u)

* the ota, with ammeters at its outputs
Xota avdd 0 inp inn op on vcm ib outp outn f1 f2 ota
Vmp op outp 0
Vmn on outn 0

* reset connection through the shorting switches, 165 ohm each
.param rsw=165 rforce=1e9 force_dc=1.9
Rrp outp inn {rsw}
Rrn outn inp {rsw}

* input common-mode source: held at VREF to 1 us, then down to 0 V and up to 2.6 V at 1 V/us
Vforce force 0 pwl(0 0 200n {force_dc} 1u {force_dc} 1.2u 0 3.8u 2.6)
.param vdiff=0
Vdiff force_n force {vdiff}
Rfp force inp {rforce}
Rfn force_n inn {rforce}

* 300 ohm to the common mode, used only with the loop open and the input overdriven
.param rload=1e9
Vload load 0 1.9
Rload_p outp load {rload}
Rload_n outn load {rload}

* integrator reset load: C_F holds 0.45 V differential, then its output plates are shorted through 300 ohm
XCfp outp fp cap_cmim w=54.8u l=54.8u m=1
XCfn outn fn cap_cmim w=54.8u l=54.8u m=1
Vpre_p pre_p 0 pwl(0 0 200n 1.675)
Vpre_n pre_n 0 pwl(0 0 200n 2.125)
Spre_p pre_p fp hold 0 switch_pre
Spre_n pre_n fn hold 0 switch_pre
Sshort fp fn short 0 switch_short
.param t_step=1
Vhold hold 0 pwl(0 1 {t_step*1u} 1 {t_step*1u+0.1n} 0)
Vshort short 0 pwl(0 0 {t_step*1u+0.2n} 0 {t_step*1u+0.4n} 1)
.model switch_pre sw vt=0.5 vh=0 ron=10 roff=1e12
.model switch_short sw vt=0.5 vh=0 ron=300 roff=1e12

.save v(outp) v(outn) v(inp) v(inn) v(xota.c1) v(xota.e1) v(xota.c2) v(xota.e2) i(vmp) i(vmn) i(vdd)

.control
set num_threads=1

* start-up in the reset connection, every node at 0 V
alterparam t_step = 100
reset
tran 0.2n 1.5u uic
set ramp = $curplot
let vce_1 = v(xota.c1) - v(xota.e1)
let vce_2 = v(xota.c2) - v(xota.e2)
meas tran vce_ramp_1 max vce_1
meas tran vce_ramp_2 max vce_2
let vce_ramp_v = vce_ramp_1
if vce_ramp_2 > vce_ramp_v
  let vce_ramp_v = vce_ramp_2
end
echo "vce_ramp_v = $&vce_ramp_v"
let cm = (v(outp) + v(outn)) / 2
meas tran out_cm_v find cm at=1.5u
let settled = abs(cm - out_cm_v) - 0.05
meas tran startup_s when settled=0 cross=last
let startup_ns = 1e9 * startup_s
echo "startup_ns = $&startup_ns"
let idd = -i(vdd)
meas tran idd_a avg idd from=1.3u to=1.5u
let idd_ma = 1000 * idd_a
echo "idd_ma = $&idd_ma"

* input common-mode sweep in the reset connection, forced through 100 ohm
alterparam rforce = 100
reset
tran 0.5n 3.8u uic
set sweep = $curplot
let vce_1 = v(xota.c1) - v(xota.e1)
let vce_2 = v(xota.c2) - v(xota.e2)
meas tran vce_reset_1 max vce_1 from=1.2u to=3.8u
meas tran vce_reset_2 max vce_2 from=1.2u to=3.8u
let vce_reset_v = vce_reset_1
if vce_reset_2 > vce_reset_v
  let vce_reset_v = vce_reset_2
end

* input common-mode sweep with the loop open, outputs free
alterparam rsw = 1e9
alterparam rforce = 1
reset
tran 0.5n 3.8u uic
let vce_1 = v(xota.c1) - v(xota.e1)
let vce_2 = v(xota.c2) - v(xota.e2)
meas tran vce_open_1 max vce_1 from=1.2u to=3.8u
meas tran vce_open_2 max vce_2 from=1.2u to=3.8u
let vce_max_v = {$ramp}.vce_ramp_v
let vce_reset_v = {$sweep}.vce_reset_v
if vce_reset_v > vce_max_v
  let vce_max_v = vce_reset_v
end
if vce_open_1 > vce_max_v
  let vce_max_v = vce_open_1
end
if vce_open_2 > vce_max_v
  let vce_max_v = vce_open_2
end
echo "vce_max_v = $&vce_max_v"

* reset step into C_F, 0.45 V over 300 ohm asks 1.5 mA
alterparam rsw = 165
alterparam rforce = 1e9
alterparam t_step = 1
reset
tran 0.05n 1.2u uic
let out_p = i(vmp)
let out_n = i(vmn)
meas tran source_p max out_p from=1u to=1.1u
meas tran source_n max out_n from=1u to=1.1u
meas tran sink_p min out_p from=1u to=1.1u
meas tran sink_n min out_n from=1u to=1.1u
let isource_ma = 1000 * source_p
if source_n > source_p
  let isource_ma = 1000 * source_n
end
let isink_ma = -1000 * sink_p
if sink_n < sink_p
  let isink_ma = -1000 * sink_n
end
echo "isource_ma = $&isource_ma"
echo "isink_ma = $&isink_ma"

* output capability: loop open, 0.3 V differential input, 300 ohm from each output to 1.9 V
alterparam rsw = 1e9
alterparam rforce = 1
alterparam force_dc = 1.9
alterparam vdiff = 0.3
alterparam rload = 300
alterparam t_step = 100
reset
tran 0.5n 1u uic
let out_p = i(vmp)
let out_n = i(vmn)
meas tran drive_source avg out_n from=0.8u to=0.95u
meas tran drive_sink avg out_p from=0.8u to=0.95u
let isource_drive_ma = 1000 * drive_source
let isink_drive_ma = -1000 * drive_sink
echo "isource_drive_ma = $&isource_drive_ma"
echo "isink_drive_ma = $&isink_drive_ma"
.endc
.end
