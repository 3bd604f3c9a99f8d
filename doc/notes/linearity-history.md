# Linearity with history at the die's trim code

The linearity bench steps five charges through a fixed cycle, starts at 3.4 pC and picks the trim code at the
corner itself. A die is trimmed once, at 27 C and 3.3 V, and keeps that code, so a slow die runs cold with code 0
and its pedestal near the bottom of the output range. The linearity_history bench (benches/linearity_history.sp
with its case tests/cases/linearity_history.case) judges each half at that code, from 1 pC up, with every charge
after three different ones.

## The bench

`tclsh benches/lib/trimmed.tcl linearity_history die` searches the code at 27 C, 3.3 V and DVDD 1.2 V and runs the
deck at the corner with it. At slow_cold the search gives code 0. The run lasts 108 periods in groups of six:

| period in the group | half A | half B |
|---|---|---|
| 0 | pulse of charge Q | |
| 1 | | A's tail (15 %) |
| 2 | idle | |
| 3 | | pulse of charge Q |
| 4 | B's tail | |
| 5 | | idle |

Q runs through 0, 17, 1, 9, 5, 13, 0, 9, 17, 1, 13, 5, 0, 5, 13, 17, 9, 1 pC, one value per group, from period 6
on. A group of 0 pC has no pulse. Each pulse starts at the steering change, 1.49 ns after its CLK edge, and the
case sets its own period to that half's window, so the charge counted is the charge that the half integrates (85
%). Every held sample is read 22.5 ns after the CLK edge that opens its hold period, and the 15 nonzero pulse
samples of each half are fitted with one line in charge (benches/post/linearity.tcl, which reads the case named
after its bench). The deviation is given in % of the 2 V full scale.

The rows line_dev_history_a and _b (at most 0.3 % FS, slow_cold) stand in signoff/history/line_dev_history.toml,
which adds them to the channel's configuration. One run takes about an hour of one core, more than CI can take
beside the other benches, so `make line-dev-history` runs the bench under that configuration with `signoff sim` and
keeps signoff's table and the bench's figures in doc/line_dev_history.md, a missed row too. The deck runs at a
largest time step of 50 ps.

## Results

| corner, code | largest time step | line_dev_a_pct | line_dev_b_pct | gain A, B (V/pC) | pedestal A, B (V) |
|---|---|---|---|---|---|
| slow_cold, 0 | 50 ps | 0.129 | 0.040 | 0.1022, 0.1026 | -0.881, -0.884 |
| slow_cold, 0 | 25 ps | 0.129 | 0.040 | 0.1022, 0.1026 | -0.881, -0.884 |
| tt, 3 | 25 ps | 0.044 | 0.040 | 0.0970, 0.0970 | -0.846, -0.847 |
| fast_hot, 6 | 25 ps | 0.081 | 0.059 | 0.0964, 0.0963 | -0.846, -0.846 |

Halving the step at slow_cold moves half A's figure by 0.0001 % FS and half B's by less, against a tenth of the
margin (0.017 % FS), so 50 ps is taken. The record of `make line-dev-history` in doc/line_dev_history.md gives the
figures of the last run.

## Cause: the track-and-hold's input npn saturated at the flip

When the flip switch closes, the track-and-hold ota's output still sits at the auto-zero level and its input takes
the whole held value as a step. One input npn then carries the whole tail, about 210 uA, against a fold source of
140 uA, so its fold node fell from 2.6 V to 1.0 V, the collector cascode went into triode and the npn saturated
with up to 0.93 V of forward Vbc for about 6 ns (0.95 V at the track start). Its base is a bottom plate that floats
in hold, and the saturated npn's base current took charge from the sample. The same happened at each track start,
where the ota runs open loop for 2 ns after the flip opens.

A scratch copy of the bench at slow_cold that stops at 405 ns with no input, saving the track-and-hold's nodes,
shows what that did to the first idle sample (period 6):

| circuit | 50 ps | 25 ps | 12.5 ps |
|---|---|---|---|
| without the clamp | -857.34 mV | -852.64 mV | -846.58 mV |
| with the fold clamp | -886.69 mV | -886.56 mV | |

Without the clamp the held value rose by 30 mV, and it moved by 4.7 and 6.1 mV with each halving of the step, which
arose between the flip and the end of the saturation (310 to 318 ns). While integrator A reset, the held output
moved by up to 9 mV and came within 0.5 mV of its final value only 2.5 ns before the read. Near the bottom of the
range that lift compressed the first picocoulombs, and its size depended on the held value before, which is the bow
and the history that half A showed.

The mend is a pmos diode from AVDD on each fold node of the track-and-hold's ota (fold_clamp in
spice/track_hold.sp). It carries the excess tail at about 1 V of Vsg, so the fold node stays above 2.0 V and Vbc
stays at 0.51 V or less in the idle deck. The clamp is off at the fold nodes' operating point, 0.35 to 0.4 V under
AVDD.

## Attempts

| variant | period 6 sample at 50 / 25 / 12.5 ps | residue A / B at tt, slow_cold, fast_hot (% FS) |
|---|---|---|
| as built before | -857.34 / -852.64 / -846.58 mV | 0.151 / 0.160, 0.287 / 0.498, 0.039 / 0.047 |
| auto-zero closing one step after the flip opens, with the track switch (th-az-with-track.patch) | -855.87 / -851.23 mV | not run |
| the fold clamp in every ota (th-ota-fold-clamp.patch) | -885.69 / -885.57 / -885.66 mV | 0.293 / 0.295, 0.551 / 0.555, 0.217 / 0.217 |
| the fold clamp in the track-and-hold's ota only (the product) | -886.69 / -886.56 mV | 0.177 / 0.178, 0.583 / 0.593, 0.022 / 0.026 |

Closing the auto-zero switch earlier removes the open-loop time at the track start but leaves the saturation at the
flip, and the sample moved as much with the step. The clamp in every ota converged as well, but in the integrators
it raised the residue at tt and fast_hot above the 0.2 % FS that holds there now. The clamp is therefore in the
track-and-hold only.

With the clamp the track-and-hold no longer compresses the samples near the pedestal, and the residue that the
integrator's reset leaves (note on the reset join and the track-and-hold at slow_cold) reaches the read whole. At
slow_cold that raises residue_a and residue_b from 0.287 and 0.498 % FS to about 0.58 and 0.59 %, rows that already
missed there. The residue figures of the last two rows come from scratch copies of the residue bench's decks at
each corner, with only the ota's netlist changed.

## Before the mend

`make line-dev-history` on fc1b7cf gave half A 0.379 % FS, missed, and half B 0.222 % FS at 25 ps. Earlier runs of
the bench gave half A 0.358, 0.402 and 0.464 % at 50, 25 and 12.5 ps (2026-12-23), and 0.303 and 0.345 % at 40 and
20 ps on 0487b95, where the run at 50 ps stopped at 609.8 ns with "timestep too small" on track-and-hold A's ota
input npn. Every finer step moved half A further over the limit, and the 1 pC samples moved most. Device bypass and
the truncation tolerance (xtrtol 1 in place of 3) left the figure where it was, and reltol 1e-4 stopped in the
solver at 92.8 ns.

## Runs

- `make line-dev-history` on fc1b7cf, 2026-12-26 (66 CPU minutes at 25 ps).
- `signoff sim signoff/survey_pulse.toml linearity_history --corner slow_cold -j 1 --at tmax=50p` and
  `--at tmax=25p`, and `--corner tt,fast_hot` (25 ps), on a work tree of fc1b7cf with the clamp, 2026-12-26
  (about 60 and 75 CPU minutes at slow_cold, beside seven other runs).
- The idle deck: a copy of that run's linearity_history deck at slow_cold, cut to 405 ns with the
  track-and-hold's nodes saved, run in ngspice with each variant's cells, 2026-12-26.
  The 12.5 ps run of the track-and-hold-only clamp was not completed.
- Residue: copies of the residue decks of a `signoff sim` of residue at the three corners with the clamp in every
  ota, run in ngspice with the track-and-hold's ota alone clamped, 2026-12-26.
