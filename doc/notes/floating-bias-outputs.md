# Unused bias outputs left floating upset whole-channel runs

## Seen
The bias cell got two more 20 uA pmos outputs (IP_MUX and IZ_GM) for the bandgap bias variant, which nothing on
main takes, so both nets floated in the channel. The local .ci/run on a clean clone of dcfba99 (2026-12-23) then
ended with two errors where the same circuits without those outputs had passed (c6c8f4c): the model bench's first
mux mismatch deck at slow_cold hung in ngspice's transient operating point until the bench's 60-minute limit, and
the stress run at slow_cold, -40 C, 3.6 V stopped at 830 ns with "timestep too small" on integrator A's input
npn. The noise bench at slow_cold also found no operating point.

## Cause
A pmos source into a floating net rises with AVDD until it leaves saturation, and the net carries only the 1e12
ohm shunts. Its solution moves every time step a little, which changes the steps that ngspice takes in the rest of
the channel. Both failures are points where these runs are known to be fragile (the mismatch deck's operating
point, in the note on the output buffer's input range, and the reset edge after the overload, in the note on the
bandgap bias variant). Which of the two outputs did it was not traced.

## Fix
The two outputs are taken out of main again. They stay in the variant's patch, where the gm and mux take them.

## Run
The local .ci/run on a clean clone of dcfba99 with an empty HOME, 2026-12-23.
