* survey-pulse channel in its bench: supplies, bias, clock, trim, photomultiplier and 5 pF loads
* The whole channel has no operating point that ngspice can find, so every run starts with the supplies
* ramped from zero in 20 ns and RST_N low. RST_N rises at 102 ns, between CLK edges, so half A integrates
* from t0 = 130 ns. A deck includes one pmt case and names its subcircuit in xpmt.

.include "$ROOT/spice/survey_pulse.sp"
.include "$ROOT/spice/integrator.sp"
.include "$ROOT/spice/track_hold.sp"
.include "$ROOT/spice/mux.sp"
.include "$ROOT/spice/logic.sp"

* KLU solves the whole channel about 20% faster than the sparse solver; noise decks must not use it
.option klu
* Every XSPICE device makes ngspice cut trtol to 1 for the whole circuit. Each whole-channel deck sets xtrtol=5,
* trapezoidal integration and 1 Gohm from every node to ground in its control block, which takes about 40% of
* the CPU off gear at xtrtol 3 and moves held samples by up to 0.85 mV. The stress deck starts damped (xmu=0.45)
* and, as a command bench, runs again at gear after a stop; power_order keeps gear at xtrtol 3, since its peak at
* slow_cold hangs on the sequencer outputs that ngspice drops at time zero (note on whole-channel runs that stop
* with "timestep too small").

.param dvdd=1.2 tclk=5n trelease=102n ramp_from=0 tramp=20n
.param trim=3
.param trim0={trim - 2*floor(trim/2)}
.param trim1={floor(trim/2) - 2*floor(trim/4)}
.param trim2={floor(trim/4)}

* supplies, with the bond and track resistance of a test board
vavdd avdd_src 0 pwl(0 {vdd*ramp_from} {tramp} {vdd})
ravdd avdd_src avdd 0.3
vdvdd dvdd_src 0 pwl(0 {dvdd*ramp_from} {tramp} {dvdd})
rdvdd dvdd_src dvdd 0.3
ibias avdd ibias 20u

* clock and reset at DVDD levels through 50 ohm
* The sequencer's input bridge sees a crossing only at an analog time point, so
* each edge has corners 2.5 ps either side of the DVDD/2 threshold. The edge is
* then found within 2.5 ps whatever the time step, and no window inherits it.
vclk clk_src 0 pwl(0 0 0.2475n {0.495*dvdd} 0.2525n {0.505*dvdd} 0.5n {dvdd}
+ 12.5n {dvdd} 12.7475n {0.505*dvdd} 12.7525n {0.495*dvdd} 13n 0 25n 0 r=0 td={tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+0.2475n} {0.495*dvdd} {trelease+0.2525n} {0.505*dvdd}
+ {trelease+0.5n} {dvdd})
rrst rst_src rst_n 50

* static trim
vtr0 tr0_src 0 {dvdd*trim0}
rtr0 tr0_src tr0 1k
vtr1 tr1_src 0 {dvdd*trim1}
rtr1 tr1_src tr1 1k
vtr2 tr2_src 0 {dvdd*trim2}
rtr2 tr2_src tr2 1k

* photomultiplier into a 50 ohm differential termination centred at 1.7 V
vterm term 0 1.7
rtermp inp term 25
rtermn inn term 25

* device under test and the ADC driver load
xdut avdd dvdd 0 inp inn ibias clk rst_n tr0 tr1 tr2 outp outn half survey_pulse
cloadp outp 0 5p
cloadn outn 0 5p
