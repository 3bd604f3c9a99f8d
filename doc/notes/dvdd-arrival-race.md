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

## Next
Run the full-length deck with the shifter's and the phase driver's output nodes saved, find which node moves
first at 1.128 us, and then either mend the detector (a threshold above what the shifters need, with hysteresis,
or a short delay after it trips) or show that a tighter time step removes the flip. Until then
vce_max_power_order stays open.

## Runs
`signoff sim signoff/survey_pulse.toml power_order --corner fast_hot` on a scratch copy of 763ff28 with xtrtol 3,
2026-12-22, and that run's deck rerun in ngspice with a `wrdata` of the switch controls added, once with signoff's
start-up file and once without its source-path line, then twice cut short with the shifter nodes saved (scratch
copies, not kept).
