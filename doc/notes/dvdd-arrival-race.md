# Integrator A leaves reset while DVDD is still ramping

## Seen
The power_order bench at fast_hot, 3.6 V, -40 C (xtrtol 3, scratch copy of 763ff28, 2026-12-22) printed
vce_max_v = 1.639 V, in the track-and-hold A ota's first input npn at 1.377 us. The switch controls that the
bench saves show what happens: reset A (`ra`) falls at 1.128 us, while DVDD is at about 0.85 V on its way up (it ramps
from 1.0 to 1.2 us) and RST_N is still low, which it stays until 1.302 us. Integrator A then takes the gm's
pedestal current for about 230 ns with nothing to clear it, and integrator A's and the track-and-hold A ota's
inputs are driven far from their common mode (1.48 V and 1.64 V). In the normal run that follows, reset A opens
and closes on time.

The same deck, rerun in ngspice with a start-up file that differs only in its source path, kept reset A closed
until release (first fall at 1.331 us) and gave 0.93 V in the same device and 1.22 V at most. An outcome that
flips on such a detail points to a latch deciding with almost no drive.

## Cause
Not found yet. The first suspect is the phase driver's DVDD detector, which lets go of the forced reset state once
its hv nmos, with DVDD on its gate, beats the 3 uA pull-up (about 0.75 V of DVDD at ss and -40 C). Two reruns of
the same deck cut short at 1.36 us and 1.21 us, with the detector and reset shifter nodes saved, did not flip:
the detector let go at 1.105 us (DVDD 0.70 V), the shifter stayed at its rails (rst_hi_n at 0 V, rst_hi at 3.6 V),
the buffered RST_A followed DVDD and the sequencer's outputs at the bridge sat at their levels from the start
(rst_a and steer_a at 1.32 V, hold_a at 0 V). A shorter run has a smaller largest time step, so the flip depends
on the time step as well as on the start-up file. Whether the circuit has a real race there or the simulator
takes a step that throws the latch is still open.

## Second look: the same race at every corner
In the local `.ci/run` on 4766fbe every one of the six power_order runs (tt, slow_cold and fast_hot, each at -40 C
and 105 C) peaked in the same device, the track-and-hold A ota's first input npn, between 1.374 and 1.377 us
(1.503 to 1.696 V). The tt, -40 C run was repeated with `signoff sim signoff/survey_pulse.toml power_order
--corner tt --at temp=-40 --at vdd=3.6` on 679e023 and gave the same 1.650 V. Its deck, rerun in its own folder
with signoff's start-up file and only a `wrdata` of vectors that the deck already saves added after the
transient, gave 1.650 V again, and the waveforms show the chain:

| time | what happens |
|---|---|
| 1.151 us | reset A (`ra`) falls while RST_N is low and DVDD is at about 0.9 V on its ramp |
| 1.357 us | the first track of half A after release ends and the flip closes |
| 1.365 to 1.377 us | the track-and-hold A ota's input emitters fall from 1.39 V to 0.16 V while its first collector is still at 1.9 V, so Vce reaches 1.650 V |

Reset A then stays open until the sequencer's own first reset, so integrator A has integrated the gm's pedestal
for about 200 ns and hands the track-and-hold a sample far from its common mode. The same deck with one more
`save` line before the transient (integrator and track-and-hold A nodes) did not flip: reset A first fell at
1.331 us, on time, and the run peaked at 1.160 V. A deck of the logic, both phase drivers and the trim shifters
alone, cut from the same run with the same supplies, clock and RST_N, did not flip either. So the
vce_max_power_order row and this race are one fault, the flip needs the analog part of the channel, and any
probe that we add moves it.

## Next
Probing moves the flip, so the next step changes the circuit instead of watching it: the phase driver holds its
forced reset state until DVDD is fully up and RST_N has been seen low for a clock period, which closes the window
whatever moves the latch, and the six power_order runs are repeated. Until then vce_max_power_order and this note
stay open.

## Runs
The second look, 2026-12-22 on 679e023: the signoff run above in build/signoff/lead/po_tt, its deck rerun with a
`wrdata` added and once more with a `save` line added, and the reduced deck of the logic and drivers (scratch
copies, not kept).
`signoff sim signoff/survey_pulse.toml power_order --corner fast_hot` on a scratch copy of 763ff28 with xtrtol 3,
2026-12-22, and that run's deck rerun in ngspice with a `wrdata` of the switch controls added, once with signoff's
start-up file and once without its source-path line, then twice cut short with the shifter nodes saved (scratch
copies, not kept).
