# Residue grew when the plates were joined through more resistance

## Seen
With the class-AB ota and the output plates of C_F joined through two tgates in series (330 ohm a side, done for the reset loop's phase margin at fast_hot), the residue bench at tt gave 0.351 and 0.372 % FS: the next sample of a half after a full-scale one sat 7.0 and 7.4 mV above its pedestal. With one tgate (165 ohm a side) and everything else the same it gave 0.142 and 0.132 % FS, with the next sample 2.8 and 2.6 mV below the pedestal. The two-step reset had given 0.032 and 0.027 % FS at tt with the class-A ota.

## Cause
The clear pulse (3.8 ns at tt) opens while the ota is still coming back from the full-scale swing. What the virtual grounds still move after that reaches C_F through the joined plates, whose differential time constant is the join resistance times half of C_F: 0.75 ns with one tgate and 1.5 ns with two, against the 8 ns left of the reset. Twice the time constant leaves several millivolts where one left a fraction.

## Fix, not made yet
Neither setting meets both rows with this ota: one tgate leaves stab_integrator_dm at 59.5 deg at fast_hot, two leave the residue above 0.2 % FS. The next attempt is a longer clear pulse (the phase driver's rppd and MIM delay), so that the ota has settled before the clear opens and the join has only the offset to store, and then the join resistance that the phase margin needs. The channel kept two tgates, which the whole-channel runs of 2026-12-22 were made with, until the 205 ohm join below went in (note on the reset join and the track-and-hold at slow_cold).

## Attempt: a longer clear pulse
The clear pulse's end delay (R_clear_end of the phase driver) was made 1.5 and 2 times as long, everything else
as on d949c63. The residue at tt went from 0.351 and 0.372 % FS to 0.330 and 0.350 % FS (1.5 times) and 0.350
and 0.373 % FS (2 times), so the time the ota has before the clear opens is not what sets the residue. Both
copies were scratch worktrees and are not kept; the phase driver keeps its delay. What is left to test is the
charge that the second step of the reset still moves through the join resistance, and the join resistance itself.

## Attempt: the join resistance
The join was changed on scratch copies of 763ff28 and the residue bench run at tt, then the stability bench at
fast_hot, where one tgate had left too little phase margin. Resistance is given for each side.

| join | residue_a / residue_b at tt | slow_cold | fast_hot | stab_integrator_dm at fast_hot |
|---|---|---|---|---|
| two tgates in series, 330 ohm (kept) | 0.351 / 0.372 % | 0.197 / 0.441 % | 0.218 / 0.168 % | 68.2 deg |
| one tgate and two in parallel, 250 ohm | 0.225 / 0.247 % | not run | not run | 64.4 deg |
| one tgate and 84 ohm of rsil, 205 ohm | 0.071 / 0.087 % | 0.186 / 0.413 % | 0.129 / 0.187 % | 62.8 deg |
| one tgate, 165 ohm | 0.142 / 0.132 % | not run | not run | 59.5 deg (missed) |

The next sample after a full-scale one moves from 2.8 mV below the pedestal with one tgate to 1.4 mV above it
at 205 ohm and 4.5 mV above at 250 ohm, so the residue at tt crosses zero near 190 ohm. At slow_cold half B keeps
8 mV whatever the join (0.441 % at 330 ohm, 0.413 % at 205 ohm) while half A halves, so a second cause sits in
half B at slow_cold, not in the join.

The 205 ohm join would meet residue_a at every corner and residue_b at tt and fast_hot. It was not kept, because
with it the stability bench at fast_hot no longer runs its fourth configuration (the gm's common-mode loop): the
operating point after the supply ramp goes to NaN in the kit's self-heating code and ngspice stops with "timestep
too small" on an npn of the gm pair. The ramp itself ends cleanly (the hottest gm device is 0.16 K above
ambient). The same happens with one tgate and with 250 ohm, and the unchanged channel passes only because its
operating point happens to converge. A larger itl1, gmin stepping settings, noopiter, the KLU solver, gmin of 1e-9, rshunt of 1e9 or 1e10
and a ramp step capped at 0.1 or 0.15 ns did not help. The join waited until that configuration took its operating point with self-heating off (note on the reset
join and the track-and-hold at slow_cold), where it now stands at 205 ohm; half B's residue at slow_cold has its cause traced there.

Runs: `signoff sim signoff/survey_pulse.toml residue --corner tt` (and `--corner slow_cold,fast_hot` for 205 ohm)
and `signoff sim signoff/survey_pulse.toml stab_integrator --corner fast_hot` on scratch copies of 763ff28,
2026-12-22; the operating point variants are that run's deck rerun in ngspice with one option changed (not kept).

## Runs
`signoff sim signoff/survey_pulse.toml residue --corner tt` on 2026-12-22 on main with two tgates and on a scratch copy with one, both on the commit that read after start-up.
The longer clear pulses: `signoff sim signoff/survey_pulse.toml residue --corner tt` on scratch copies of d949c63, 2026-12-22.
