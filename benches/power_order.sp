* power_order: AVDD first with DVDD absent, then DVDD, a short run, and a stopped clock; every npn13G2's Vce
.include "$ROOT/benches/lib/channel.sp"

* AVDD ramps over 200 ns; DVDD, RST_N and CLK are set in the control block
.param ramp_from=0 tramp=200n
.csparam dhigh = {dvdd}

.control
set num_threads=1
set xtrtol=3

* DVDD stays at 0 for 1 us, then ramps over 200 ns
set dl = "$&dhigh"
alter @vdvdd[pwl] = [ 0 0 1u 0 1.2u $dl ]

* RST_N is released at 1.302 us and taken low again at 1.5475 us, before the clock stops
alter @vrst[pwl] = [ 0 0 1.302u 0 1.3025u $dl 1.5475u $dl 1.548u 0 3u 0 ]

* CLK runs from 1.2 us for 15 periods, then stops low
* The channel's source adds its 5 ns delay, so the first rising edge is at 1.205 us.
alter @vclk[pwl] = [ 0 0 1.2u 0 1.2005u $dl 1.2125u $dl 1.213u 0
+ 1.225u 0 1.2255u $dl 1.2375u $dl 1.238u 0 1.25u 0 1.2505u $dl 1.2625u $dl 1.263u 0
+ 1.275u 0 1.2755u $dl 1.2875u $dl 1.288u 0 1.3u 0 1.3005u $dl 1.3125u $dl 1.313u 0
+ 1.325u 0 1.3255u $dl 1.3375u $dl 1.338u 0 1.35u 0 1.3505u $dl 1.3625u $dl 1.363u 0
+ 1.375u 0 1.3755u $dl 1.3875u $dl 1.388u 0 1.4u 0 1.4005u $dl 1.4125u $dl 1.413u 0
+ 1.425u 0 1.4255u $dl 1.4375u $dl 1.438u 0 1.45u 0 1.4505u $dl 1.4625u $dl 1.463u 0
+ 1.475u 0 1.4755u $dl 1.4875u $dl 1.488u 0 1.5u 0 1.5005u $dl 1.5125u $dl 1.513u 0
+ 1.525u 0 1.5255u $dl 1.5375u $dl 1.538u 0 1.55u 0 1.5505u $dl 1.5625u $dl 1.563u 0 3u 0 ]

save v(avdd) v(dvdd)
+ v(xdut.ra) v(xdut.ra_n) v(xdut.rb) v(xdut.rb_n) v(xdut.ca) v(xdut.ca_n) v(xdut.cb) v(xdut.cb_n)
+ v(xdut.sa) v(xdut.sa_n) v(xdut.sb) v(xdut.sb_n) v(xdut.aza) v(xdut.aza_n) v(xdut.azb) v(xdut.azb_n)
+ v(xdut.trka) v(xdut.trka_n) v(xdut.trkb) v(xdut.trkb_n) v(xdut.flipa) v(xdut.flipa_n)
+ v(xdut.flipb) v(xdut.flipb_n) v(xdut.sela) v(xdut.selb)
.include "$ROOT/benches/lib/vce_save.sp"
tran 1n 2.05u

.include "$ROOT/benches/lib/vce_measure.sp"

* A group whose measure failed leaves its name undefined, and the run then fails here.
let vces = vector(18)
let k = 0
foreach group gm_p gm_n 1_inta 2_inta 1_intb 2_intb 1_tha 2_tha 1_thb 2_thb mux_ap mux_an mux_bp mux_bn dummy_ap dummy_an dummy_bp dummy_bn
  let vces[k] = vce_$group
  let k = k + 1
end
let vce_max_v = vecmax(vces)
print vce_max_v

* the worst group while DVDD is absent and while the clock is stopped
let absent_vce = vector(18)
let stopped_vce = vector(18)
let k = 0
foreach group gm_p gm_n 1_inta 2_inta 1_intb 2_intb 1_tha 2_tha 1_thb 2_thb mux_ap mux_an mux_bp mux_bn dummy_ap dummy_an dummy_bp dummy_bn
  meas tran window_max max wvce_$group from=0 to=1u
  let absent_vce[k] = window_max
  meas tran window_max max wvce_$group from=1.56u to=2.05u
  let stopped_vce[k] = window_max
  let k = k + 1
end
let vce_absent_v = vecmax(absent_vce)
let vce_stopped_v = vecmax(stopped_vce)
print vce_absent_v
print vce_stopped_v

* switch state with DVDD absent (0.5 and 0.95 us) and with the clock stopped (2.0 us)
* Every control must sit within 10% of AVDD from its rail: both integrators in reset with C_F's clear
* switches open, the gm steered into A, both track-and-holds tracking, no select.
let absent_state_errors = 0
let stopped_state_errors = 0
foreach tcheck 0.5u 0.95u 2.0u
  meas tran supply find v(avdd) at=$tcheck
  let errors = 0
  foreach s ra rb ca_n cb_n sa sb_n aza azb trka trkb flipa_n flipb_n
    meas tran level find v(xdut.$s) at=$tcheck
    if level < 0.9*supply
      let errors = errors + 1
    end
  end
  foreach s ra_n rb_n ca cb sa_n sb aza_n azb_n trka_n trkb_n flipa flipb sela selb
    meas tran level find v(xdut.$s) at=$tcheck
    if level > 0.1*supply
      let errors = errors + 1
    end
  end
  if $tcheck = 2.0u
    let stopped_state_errors = errors
  else
    let absent_state_errors = absent_state_errors + errors
  end
end
print absent_state_errors
print stopped_state_errors
.endc
.end
