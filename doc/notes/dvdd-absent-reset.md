# Nothing held the reset state while DVDD was absent

## Seen
With AVDD up and DVDD absent, every sequencer output sits at 0 V and both pull-downs of each phase driver's level
shifter are off, so its latch keeps whatever state the AVDD ramp left in it. An integrator could then be out of
reset with the gm steered into it, and an ota's bases were held only by capacitors (design review case S2).

## Cause
The level shifters were the only path from the sequencer to the switches, and they need DVDD on both inputs.

## Fix
Each phase driver has a DVDD detector that runs from AVDD alone: a long pmos of about 3 uA pulls the node
`absent` to AVDD, and an hv nmos with its gate on DVDD pulls it down once DVDD passes about 0.75 V (ss, -40 C).
While `absent` is high, it pulls the reset shifter to reset and the hold shifter to track, and a static strap,
PARK, steers the gm into the half that takes the first period. That is the state that RST_N low gives, so
nothing moves when DVDD arrives with RST_N low. RST_N must be low whenever CLK stops, which the README states.

The power_order bench holds DVDD at 0 for 1 us after a 200 ns AVDD ramp, then brings DVDD up, runs with the
clock, and stops the clock with RST_N low for 0.5 us. At tt and 3.6 V it printed absent_state_errors = 0 and
stopped_state_errors = 0 at -40 C and at 105 C. The Vce limit still fails there, with the worst group in the
DVDD-absent window: the mux pairs at 1.80 V (-40 C) and 1.58 V (105 C), the mux dummies at 1.64 and 1.61 V, and
integrator A's ota input at 1.56 V (-40 C). With the clock stopped the worst group is 1.29 V.

## Run
`signoff sim signoff/survey_pulse.toml power_order --corner tt`, 2026-12-22.
