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

## Second look: self-heating, tolerance and integration method
The offset run at slow_cold (`signoff sim signoff/survey_pulse.toml offset --corner slow_cold` on d949c63,
2026-12-22) lost sample 13 of 30: it stops with "Timestep too small" at 80.5 ns, at the clock edge during the
reset before release, on one npn of the gm pair (xdut.xgm.xq1[15]). This voids pedestal_range at slow_cold, which
the CI run on d949c63 failed on. Its deck was run again in ngspice, cut to 130 ns, with one change each:

| change | past 80.5 ns | CPU to 130 ns |
|---|---|---|
| none (xtrtol 4, gear) | no, stops at 80.5 ns | 32.2 s |
| xtrtol 2 | yes | 31.6 s |
| xtrtol 3 | yes | 28.2 s |
| xtrtol 4, every npn13G2 with selft=0 (a private copy of the kit's HBT files) | no, same stop | 27.2 s |
| xtrtol 4, itl4=40 | no, same stop | 26.3 s |
| xtrtol 4, method=trap | yes | 21.7 s |

So the npn's self-heating node is not the cause, and more Newton iterations at a time point do not help; the
step that gear takes at xtrtol 4 on this edge is. Trap ran through and was the fastest, which bears on CI time too,
but trap can ring on the switch edges, so it needs the whole-channel figures compared before it is chosen. The
CPU figures are for 130 ns only and were taken on a loaded machine. The decks are build/ts/ copies of the run's
deck, not kept in the project.

## Third look: xtrtol 3 on the runs that stopped
Every whole-channel deck was set to xtrtol 3 on a scratch copy of 763ff28, and the runs that had stopped were
repeated with `signoff sim` on 2026-12-22, next to method=trap at xtrtol 4 on another copy.

| run | gear, xtrtol 4 | trap, xtrtol 4 | gear, xtrtol 3 |
|---|---|---|---|
| stress, fast_hot, 3.6 V, -40 C | stops at 0.39 us | ran | ran, vce_max 1.406 V |
| stress, fast_hot, 3.6 V, 105 C, and the fast_hot start-up run | ran | stops at 0.91 us in the gm pair | ran |
| stress, slow_cold, 3.6 V, 105 C | stops at 0.85 us | stops at 0.15 us in the mux core | ran |
| power_order, fast_hot, 3.6 V, 105 C | stops at 1.11 us | not run | ran, 1.696 V (row missed, see the note on DVDD arrival) |
| function at tt: gain_err_pct, CPU | 2.606 %, 327 s | 2.599 %, 255 s | |
| stress, slow_cold, 3.6 V, -40 C: CPU | 513 s | | about 560 s, on a fuller machine |

Trap is the fastest and agrees with gear on the held samples within 0.6 mV, but it moved the stops rather than
removing them, so it was not taken. Every whole-channel deck now runs gear at xtrtol 3, which ran through every
case that had stopped, for about a tenth more CPU than xtrtol 4 on the one run compared.

The stability bench has a separate weak point: its gm-loop configuration at fast_hot reaches NaN in the
operating point after the supply ramp whenever the circuit is changed slightly (see the note on the join
resistance), which xtrtol does not touch, because that is an operating point and not a transient.

## Runs
`signoff run signoff/survey_pulse.toml` on a clean clone (cut short) and `signoff sim signoff/survey_pulse.toml
stress --corner slow_cold,fast_hot`, 2026-12-22.

## With the bandgap reference
With the bandgap reference, the PTAT gm tail, the pedestal from VREF over rppd, C_F's fixed part at 0.76 and the
buffer's shorter mirror, the stress deck stopped again, each time on an ota input npn: at xtrtol 3 (gear) on tt,
-40 C, 3.6 V at 833 ns (integrator A, just after the twice full-scale pulses), at xtrtol 2 (gear) on fast_hot,
-40 C, 3.6 V at 739 ns (track-and-hold A), with trap at xtrtol 3 on fast_hot, -40 C at 830 ns, and with trap at
xtrtol 2 on slow_cold, 3.6 V, 105 C at 151 ns, in the supply ramp. Gear at xtrtol 1 ran the fast_hot, -40 C deck
through, so the stress deck now runs gear at xtrtol 1; every other whole-channel deck stays at gear and xtrtol 3.
The cause is still not found.

The runs: `signoff sim signoff/survey_pulse.toml stress --corner tt` and `--corner tt,slow_cold,fast_hot` on the
worktree of that change at each setting, 2026-12-24, and the stopped fast_hot, -40 C deck run again in ngspice
with only the method and xtrtol changed. The stress deck at xtrtol 1 on every corner ran first in the local
.ci/run that the README's results table names.
