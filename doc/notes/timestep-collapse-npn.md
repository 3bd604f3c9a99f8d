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

## Next
Run the stopped decks again, each alone, at xtrtol 1 and 2, and with the npn's self-heating off where it carries
no power, to tell the tolerance from the device model. Until then the rows that these runs judge stay open.

## Runs
`signoff run signoff/survey_pulse.toml` on a clean clone (cut short) and `signoff sim signoff/survey_pulse.toml
stress --corner slow_cold,fast_hot`, 2026-12-22.
