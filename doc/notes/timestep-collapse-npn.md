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
buffer's shorter mirror, the stress deck stopped again, each time on an ota input npn and mostly at -40 C just
after the twice full-scale pulses, with every setting of the tolerance:

| setting | run that stopped |
|---|---|
| gear, xtrtol 3 | tt, -40 C, 3.6 V, 833 ns, integrator A |
| gear, xtrtol 2 | fast_hot, -40 C, 3.6 V, 739 ns, track-and-hold A |
| trap, xtrtol 3 | fast_hot, -40 C, 3.6 V, 830 ns, integrator A |
| trap, xtrtol 2 | slow_cold, 105 C, 3.6 V, 151 ns, in the supply ramp |
| gear, xtrtol 1 | tt and slow_cold, -40 C, 3.6 V, 818 and 829 ns (the local .ci/run on 2d83a76) |

With 1 Gohm from every node to ground (option rshunt=1e9, in place of the header's 1e12 ohm) the three -40 C decks
of that .ci/run went through at xtrtol 3 and at xtrtol 2, so the stress deck now runs gear at xtrtol 3 with that
shunt; every other whole-channel deck keeps the header's. The shunt's current is at most 4 nA a node at 3.6 V.
The cause is still not found.

The runs: `signoff sim signoff/survey_pulse.toml stress` at each corner on the worktree of that change at each
setting, 2026-12-24, the stopped decks run again in ngspice with only the method, xtrtol or rshunt changed, and
`signoff sim signoff/survey_pulse.toml stress --corner tt,slow_cold,fast_hot` with the shunt.
