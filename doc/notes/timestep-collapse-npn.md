# Whole-channel runs that stop with "timestep too small"

## Seen
With the class-AB ota, the drawn mux core and xtrtol=4, three of the whole-channel runs of 2026-12-22 stopped with
"Timestep too small" on an npn13G2, which voids the run and fails its rows:

| bench | corner and point | time | device |
|---|---|---|---|
| linearity | slow_cold | 1.69 us | input npn of the track-and-hold A ota |
| stress | fast_hot, 3.6 V, -40 C | 0.39 us | one npn of the gm pair, in the supply ramp |
| stress | slow_cold, 3.6 V, 105 C | 0.85 us | input npn of the track-and-hold A ota |

Earlier the same day one offset sample in about twenty stopped in the mux at xtrtol=7, and passed at 4.

## Cause
Not found yet. Each stop is on an npn whose current goes to near zero for a moment (an ota input pair fully
switched after a flip, the gm in the supply ramp), where the kit's self-heating node was seen to stall before. The
looser time-step tolerance under XSPICE may take the step that starts it.

## A first look
The stress deck that stopped at 0.39 us (fast_hot, 3.6 V, -40 C) was run again in ngspice, cut to 600 ns, with
only the tolerance changed: without xtrtol (trtol 1) and at xtrtol=2 both ran past 0.39 us with no stop and had
reached 519 ns and 558 ns when they were ended. So the looser tolerance takes part in the stop. Going back to 2 everywhere
would cost about a quarter more CPU on a CI that is already near its time limit, so it was not done here.

## Next
Run the other stopped decks the same way, and try the npn's self-heating off where it carries no power, to tell
the tolerance from the device model; then choose per bench. Until then the rows that these runs judge stay open.
## Runs
`signoff run signoff/survey_pulse.toml` on a clean clone (cut short) and `signoff sim signoff/survey_pulse.toml
stress --corner slow_cold,fast_hot`, 2026-12-22.
