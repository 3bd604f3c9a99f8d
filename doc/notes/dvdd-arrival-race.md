# Integrator A leaves reset while DVDD is still ramping

## Seen
The power_order bench at fast_hot, 3.6 V, -40 C (xtrtol 3, scratch copy of 763ff28, 2026-12-22) printed
vce_max_v = 1.639 V, in the track-and-hold A ota's first input npn at 1.377 us. The switch controls that the
bench saves show why: reset A (`ra`) falls at 1.128 us, while DVDD is at about 0.85 V on its way up (it ramps
from 1.0 to 1.2 us) and RST_N is still low, which it stays until 1.302 us. Integrator A then takes the gm's
pedestal current for about 230 ns with nothing to clear it, and integrator A's and the track-and-hold A ota's
inputs are driven far from their common mode (1.48 V and 1.64 V). In the normal run that follows, reset A opens
and closes on time.

The same deck, rerun in ngspice with a start-up file that differs only in its source path, kept reset A closed
until release (first fall at 1.331 us) and gave 0.93 V in the same device and 1.22 V at most. An outcome that
flips on such a detail is a latch deciding with almost no drive, so this is a race in the circuit, not an error
of the simulator.

## Cause
The phase driver's DVDD detector lets go of the forced reset state once its hv nmos, with DVDD on its gate, beats
the 3 uA pull-up, which is at about 0.75 V of DVDD at ss and -40 C and lower at the fast corner. At that point the
level shifters' own pull-downs, which the sequencer drives at DVDD levels, are barely on, so the reset latch keeps
whatever the release leaves in it. The stress bench brings both supplies up together and has not shown it.

## Fix, not made yet
The forced state must be held until DVDD is high enough for the shifters to win: a detector threshold placed
above what the shifters need, with hysteresis, or a release that waits on a short delay after the detector has
tripped. Both need power_order at every corner and the crossings rerun. Until then vce_max_power_order stays open.

## Runs
`signoff sim signoff/survey_pulse.toml power_order --corner fast_hot` on a scratch copy of 763ff28 with xtrtol 3,
2026-12-22, and that run's deck rerun in ngspice with a `wrdata` of the switch controls added, once with signoff's
start-up file and once without its source-path line (scratch copies, not kept).
