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

## The offset deck
In the local .ci/run of 2026-12-24 on a clean clone of a tree that did not land (its work is in fdab959), the first
with the 205 ohm join of C_F, slow_cold
mismatch sample 17 of the offset bench stopped with "timestep too small" at 118 ns, during the reset before
release, on the same gm npn as above (xdut.xgm.xq1[15]); pedestal_range and offset_diff had no value from it. Its
deck from that run, run again in ngspice with one change each:

| change | through | ped_a_before, ped_b, ped_a_after |
|---|---|---|
| option rshunt=1e9 | yes | -594.51, -591.90, -594.41 mV |
| xtrtol 2 | yes | -594.28, -591.81, -594.16 mV |

The two agree on the pedestal difference within 0.2 mV. The offset deck now takes the stress deck's shunt, since
xtrtol 2 costs time points on every sample. The cause is still not found.

## Trapezoidal integration at xtrtol 5, for CI's time
The landing CI of the 205 ohm join's submission did not finish within its 7200 s, and the local .ci/run of
2026-12-25 on the same circuits with gear at xtrtol 3 (a tree that did not land) needed 10 060 s, so
the whole-channel decks had to get cheaper without dropping a row, sample or fault. The decks of that run were
run again in ngspice alone on an idle machine (2026-12-25), with only the control block's settings changed:

| deck | setting | CPU | figures |
|---|---|---|---|
| function, tt | gear, xtrtol 3 | 457 s | s_a_pulse 0.683 mV, s_b_pulse 0.515 mV |
| function, tt | trap, xtrtol 3 | 330 s | 0.673, 0.605 mV |
| function, tt | gear, xtrtol 7 | 345 s | 0.920, 0.679 mV |
| function, tt | trap, xtrtol 5 | 265 s | 0.922, 0.775 mV |
| function, tt | trap, xtrtol 7 | 238 s | 0.967, 0.874 mV |
| residue, slow_cold | gear, xtrtol 3 | 423 s | residue_a 0.286 %, residue_b 0.502 % FS |
| residue, slow_cold | trap, xtrtol 3 | 309 s | 0.310, 0.496 % |
| residue, slow_cold | gear, xtrtol 7 | 319 s | 0.313, 0.526 % |
| residue, slow_cold | trap, xtrtol 5 | 245 s | 0.286, 0.499 % |
| residue, slow_cold | trap, xtrtol 7 | 239 s | 0.298, 0.510 % |

The pedestals of these runs moved by less than 0.6 mV, and the residues by up to 0.027 % FS either way, with no
trend in the setting: that spread is the numerical error of every setting here, gear at xtrtol 3 included.
Offset samples with trap at xtrtol 5 and the shunt gave the same pedestal difference within 0.04 mV as gear at
xtrtol 3 (tt sample 2 and slow_cold sample 5, 157 and 159 s). The linearity deck at fast_hot with trap at xtrtol 5
and the shunt went through in 2216 CPU s beside other runs, its 35 held samples within 0.85 mV of gear's. With trap at xtrtol 3, slow_cold samples 13 and 17,
power_order at fast_hot, 3.6 V, 105 C and stress at slow_cold, 3.6 V, -40 and 105 C ran through, but stress at tt
and at fast_hot, 3.6 V, -40 C stopped at 824 ns, just after the twice full-scale pulses, on integrator A's ota input
npn, after "The temperature limiting function received NaN". With trap and xmu=0.4, and with gear at xtrtol 7,
the tt case ran through (706 and 732 s).

The power_order deck at slow_cold, 3.6 V, -40 C with trap at xtrtol 5 and the shunt peaked at 1.112 V against
1.596 V with gear at xtrtol 3 (204 s). Its miss comes from the sequencer outputs that ngspice can drop at time
zero, which let reset A open while DVDD ramps (note on integrator A leaving reset while DVDD ramps), so the
setting decides whether the run shows the fault at all, and the deck is left as it was.

Every whole-channel deck but stress and power_order now runs trap at xtrtol 5 with the 1 Gohm shunt, which takes
about 40 % of the CPU off; the stress deck keeps gear at xtrtol 3, with which all nine of its runs went through in
that 10 060 s run.

In the first local .ci/run with these settings (2026-12-25, stopped after 40 minutes) the die's trim
check at fast_hot (27 C, 3.3 V, code 6) stopped at 88 ns, in the reset before release, on the gm npn above
(xdut.xgm.xq1[15]), again after "The temperature limiting function received NaN". The same deck, run again in
ngspice with one change each, went through at trap with xtrtol 3 (204 s) or 4 (184 s) and at trap, xtrtol 5 with
xmu=0.45 (173 s), and it had gone through with gear at xtrtol 3 in the 10 060 s run; cut to 130 ns it went
through at xtrtol 5 too, so the stop hangs on the exact sequence of steps.

The next local .ci/run (2026-12-25 from 10:05 UTC, on a tree that did not land) ran a stopped deck once more with
gear at xtrtol 3. Four decks of
command benches took that second run and went through: the die's trim check at fast_hot, the function run at
fast_hot, 3.6 V, -40 C (84.8 ns, mux core npn x509), and under the compensation fault the model_hold and
model_midscale decks at fast_hot (214.5 ns, the same npn). Slow_cold offset samples 15 and 16 also stopped (16.5 ns
on the gm npn, 85.6 ns on track-and-hold A's ota input npn), but the offset deck ran from signoff itself, with no
second run, so pedestal_range and offset_diff had no value at slow_cold. The run took 7193 s in all (spec group
5238 s, faults 1885 s, 43 630 CPU s), the faults mostly in the fault's fast_hot chain, whose 755 ns charge sweep
ran again at gear for about 13 minutes. The function deck and the fault's model_hold deck, run again in ngspice
with one change each and eight runs side by side, went through at trap with xtrtol 3 (416 and 597 CPU s) or 4
(356 and 565 s) and at trap, xtrtol 5 with xmu=0.45 (352 and 546 s), and the function deck at gear with xtrtol 5
(462 s); the held samples of the damped runs were within 0.6 mV of the gear runs'.

So a stopped deck of a command bench now runs again with damped trapezoidal integration (xmu=0.45, at its own
xtrtol), which costs little more than trap, and after a second stop with gear at xtrtol 3; each stopped run's log
is kept as NAME.1.log, NAME.2.log, and the bench's output says which setting ran (benches/lib/decks.tcl). The
offset bench is now a command bench (benches/lib/trimmed.tcl with the deck's own code), so its samples take the
same further runs. `signoff sim signoff/survey_pulse.toml offset --corner slow_cold` on the tree that made the offset bench a
command (the gear second run only; that tree did not land, its work is in fdab959) ran all 30 samples: offset_diff -19.9 / +19.7 mV, pedestal_range 233.2 mV; samples 15 and 16,
run so outside signoff with their headers from the .ci/run, gave the pedestals of the 10 060 s run to the last
digit.

## The stress deck at damped trapezoidal integration
With gear at xtrtol 3 the stress deck's nine runs took 9866 CPU s in the local .ci/run of 2026-12-25 from 10:05 UTC, the largest
bench of CI. The deck at damped trapezoidal integration (xmu=0.45) and xtrtol 5 with its shunt, in `signoff sim
signoff/survey_pulse.toml stress --corner tt,slow_cold,fast_hot -j 6` on a scratch copy of fdab959 (2026-12-25):

| run | damped trap, xtrtol 5 | gear, xtrtol 3 (README) |
|---|---|---|
| tt, 3.3 V, 27 C | vce_max 1.321 V, startup 0.2125 us | startup 0.213 us |
| tt, 3.6 V, -40 C | stops at 137 ns, gm npn xq1[15] | 1.431 V |
| tt, 3.6 V, 105 C | 1.264 V | 1.265 V |
| slow_cold, 3.0 V, -40 C | 1.302 V, 0.2375 us | 0.238 us |
| slow_cold, 3.6 V, -40 C | 1.376 V | 1.376 V |
| slow_cold, 3.6 V, 105 C | 1.257 V | 1.258 V |
| fast_hot (3.6 V, 105 C) and fast_hot, 3.6 V, -40 and 105 C | each stops at 391 to 440 ns, mux core npn x509 | 1.456 / 1.265 V |

The five runs that went through took 2261 CPU s with the four stopped ones, about 390 s each, against about
1100 s at gear. So the stress bench is now a command (trimmed.tcl, mode plain: the deck's own code and the
header's DVDD, as a deck bench gets them), whose deck starts at damped trap and, after a stop, runs again at gear,
xtrtol 3 (next_setting takes a damped deck straight to gear). `signoff sim signoff/survey_pulse.toml stress
--corner tt,fast_hot -j 5` with the bench of 757a328 ran it so: tt at 3.6 V, -40 C and fast_hot at 3.6 V, -40 and 105 C
stopped and went again at gear, giving 1.431, 1.456 and 1.265 V; the run at the fast_hot corner itself was cut
during its gear run. The four runs that stop still cost their gear run: in the local .ci/run on 757a328 the five
runs that went through took 329 to 357 s each from start to end and the four that went on at gear 603 to 694 s,
4288 s for the nine.

In the local .ci/run on a clean clone of 757a328 (2026-12-25, 3750 s, exit 0) these decks stopped and ran again:
the die's trim check at fast_hot and the function run at fast_hot, 3.6 V, -40 C (damped trap), slow_cold offset
samples 15 and 16 (damped trap), the stress runs at tt, 3.6 V, -40 C and at fast_hot (its corner, and 3.6 V at
-40 and 105 C) (gear), and under the compensation fault the model_hold and model_midscale decks at fast_hot
(damped trap). Every run then went through.
