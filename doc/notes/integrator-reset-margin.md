# Reset loop of the integrator short of phase margin at fast_hot

## Seen
With the class-AB ota, stab_integrator printed pm_dm_deg = 59.5 at fast_hot against 60, in the reset configuration (ota in unity gain, output plates of C_F joined). The other configurations had 68 to 77 deg.

## Cause
The resistance of the switch that joins the plates, in series with C_F, puts the zero that keeps the reset loop's phase margin. One tgate gave 165 ohm a side, which placed that zero too high for the faster class-AB output stage at ff and 105 C.

## Fix
The plates are joined through two tgates in series, 330 ohm a side. This was expected to cost no settling, because the clear switch empties C_F before this step, but the residue bench showed otherwise (see the note "Residue grew when the plates were joined through more resistance"): the residue at tt rose from 0.14 to 0.35 % FS, so the two rows still need a fix that suits both. The join is now one tgate and 84 ohm of rsil, about 205 ohm a side, which keeps 63.0 deg at fast_hot (note on the reset join and the track-and-hold at slow_cold).

| corner | pm_dm_deg before | pm_dm_deg after | pm_cm_deg after |
|---|---|---|---|
| tt | 67.5 | 74.3 | 61.1 |
| slow_cold | 70.6 | 70.6 | 64.4 |
| fast_hot | 59.5 | 68.2 | 58.3 |

## Runs
`signoff sim signoff/survey_pulse.toml stab_integrator --corner CORNER` at the three corners on 2026-12-22, before and after the change (the figures before are from the ota's own runs).
