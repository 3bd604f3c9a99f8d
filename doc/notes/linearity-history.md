# Linearity with history at the die's trim code

The linearity bench steps five charges through a fixed cycle, starts at 3.4 pC and picks
the trim code at the corner itself. A die is trimmed once, at 27 C and 3.3 V, and keeps that code, so a slow
die runs cold with code 0 and its pedestal near the bottom of the output range. The linearity_history bench
(benches/linearity_history.sp with its case tests/cases/linearity_history.case) judges each half at that
code, from 1 pC up, with every charge after three different ones.

## The bench

`tclsh benches/lib/trimmed.tcl linearity_history die` searches the code at 27 C, 3.3 V and DVDD 1.2 V and runs
the deck at the corner with it. At slow_cold the search gives code 0. The run lasts 108 periods in groups of
six:

| period in the group | half A | half B |
|---|---|---|
| 0 | pulse of charge Q | |
| 1 | | A's tail (15 %) |
| 2 | idle | |
| 3 | | pulse of charge Q |
| 4 | B's tail | |
| 5 | | idle |

Q runs through 0, 17, 1, 9, 5, 13, 0, 9, 17, 1, 13, 5, 0, 5, 13, 17, 9, 1 pC, one value per group, from period
6 on. A group of 0 pC has no pulse. Each pulse starts at the steering change, 1.49 ns after its CLK edge, and
the case sets its own period to that half's window, so the charge counted is the charge that the half
integrates (85 %). The run's own measure of the steering gate's mid-swing (steer_delay_a_ns) gives 1.453 to
1.455 ns at slow_cold. Every held sample is read 22.5 ns after the CLK edge that opens its hold period, and
the 15 nonzero pulse samples of each half are fitted with one line in charge (benches/post/linearity.tcl,
which reads the case named after its bench). The deviation is given in % of the 2 V full scale.

The photomultiplier writer used to print times with four decimals, which rounded them to 0.1 ns after 1 us and
moved a pulse's charge by up to 0.13 % (about 0.07 % FS at 10 pC). Its times now keep 1 ps, and the case's
`delay 0` line starts a pulse at t0 plus whole periods.

## Results at slow_cold

| largest time step (tmax) | line_dev_a_pct | line_dev_b_pct | gain A, B (V/pC) | CPU of the run |
|---|---|---|---|---|
| 50 ps | 0.358 | 0.196 | 0.1004, 0.1008 | 36 min |
| 25 ps | 0.402 | 0.237 | 0.1003, 0.1007 | 50 min |
| 12.5 ps | 0.464 | 0.298 | 0.1001, 0.1005 | 79 min |

Half A misses the specification's 0.3 % FS at every step. Half B meets it, by 0.002 % at 12.5 ps. The CPU
time is that of the whole command, trim search included (about 2.5 minutes), on a machine shared with other
runs.

## Cause, as far as measured

Two effects add up in half A.

The first is compression near the bottom of the range. With code 0 and a 25 ps step the zero-charge samples of
half A sit at -0.838 to -0.855 V, 18 to 35 mV above the intercept of the fitted line (-0.873 V), and the first
picocoulomb moves the output by only 70 to 85 mV. Between 1 and 5 pC the gain is still 2 to 3 % below the
fitted slope, and above 5 pC 0.5 to 1 % above it. Over the three steps the 1 pC samples sit 3.5 to 8 mV above
the line and the 5 pC samples 3 to 9 mV below it. Both halves show this bow, with the same shape.

The second is the history of the same half. In half A the three samples of one charge differ by up to 5 mV, in
the same direction at every step tried. At 25 ps, 9 pC gives -0.19 mV from the line after a 17 pC group and
-4.66 and -5.19 mV after the 1 and 0 pC groups, and the worst point of the run is 5 pC after a 0 pC group
(-8.04 mV, against -4.75 and -3.80 mV after 9 and 13 pC). A larger charge in the group before raises the
sample. The sample before each of A's pulses is A's integration of B's tail, which is 18 % of the previous
group's charge, so this is the reset residue of a sample of up to 250 mV above the pedestal. Half B's sample
before its pulse is its integration of A's tail of the same group, so its history follows its own charge and
folds into its static bow: B's three samples of one charge lie within 0.9 mV.

The idle samples show the residue as well. At 25 ps A's sample of its idle period, the next after its pulse,
reads -0.838 to -0.841 V after a pulse of 5 pC or more, -0.846 V after 1 pC and -0.851 V after no pulse.

## Time step

The time step moves only the samples near the bottom of the range. From 25 to 12.5 ps the idle samples rose by
5 to 6 mV, the tail samples at -0.79 V by 4.1 mV, the 1 pC samples (-0.77 V) by 3.0 mV, the tail samples at
-0.73 and -0.66 V by 2.0 and 0.5 mV, and every sample above -0.6 V by less than 0.1 mV, except 17 pC at the top
(-0.4 mV). Of the samples on the line only the 1 pC ones move, so the line tilts and the bow deepens with every
halving.

The step is not converged. Each halving moves half A's figure by 0.044 and then 0.062 % FS, against a tenth of
its margin (about 0.01 % FS). The first idle sample (period 6, before any pulse) shows that the moves grow
rather than shrink, and that the output still creeps upwards in its hold period, the faster the finer the
step:

| tmax | period 6 sample | its change in the last 5 ns before the read | track-and-hold A output at the read |
|---|---|---|---|
| 50 ps | -859.51 mV | -0.04 mV | -415.59 mV |
| 25 ps | -855.36 mV | +0.36 mV | -413.69 mV |
| 12.5 ps | -849.09 mV | +1.13 mV | -410.81 mV |
| 6.25 ps | -840.24 mV | +1.98 mV | -406.70 mV |

The period 6 samples at 50 to 12.5 ps are those of the linearity_history runs. The other columns, and the row
at 6.25 ps, come from an idle deck, a scratch copy of the bench that stops at 405 ns with no input and saves
the nodes of the output chain; it gave the full runs' period 6 sample to 0.01 mV at 50, 25 and 12.5 ps.
Between 12.5 and 6.25 ps the held output of track-and-hold A moved by 4.1 mV, which the mux's gain of two
makes 8.2 of the 8.9 mV seen at the output, so the step acts at or before the track-and-hold, not in the mux
or buffer. A drift that grows as the step shrinks points to an error made at each time point rather than a
truncation error. A third scratch deck read integrator A and track-and-hold A around period 6 (window
280 to 306.5 ns, read at 327.5 ns) at 25 and 12.5 ps. Integrator A's output agreed to 0.02 mV at 305, 310
and 315 ns, while track-and-hold A's output agreed to 0.25 mV at 315 ns and differed by 3.9 mV at 320 ns, so
the step acts inside the track-and-hold between 315 and 320 ns, as it goes into hold. With device bypass off (`option bypass=0`) the idle deck
gave the same period 6 sample at 25 ps to every printed digit, so bypass is not that path.

Two cheaper settings were tried. With reltol=1e-4 at 50 ps the run stopped at 92.8 ns, during the reset before
release, with "Timestep too small" on integrator A's ota input npn (xq1). With xtrtol=1 in place of 3 at 25 ps (trtol 1 for
the whole circuit) half A gave 0.401 % and half B 0.235 % against 0.402 and 0.237 % at 3, at 55 CPU minutes,
so the truncation tolerance is not what the step acts through.

The deck runs at 25 ps. No step that can be afforded was shown to be converged, and the failure of half A holds
at every step tried and grows as the step shrinks, so the finer step only adds cost.

## Runs

Every linearity_history run is `signoff sim signoff/survey_pulse.toml linearity_history --corner slow_cold -j 1
--at tmax=T`, with `--at reltol=1e-4` or `--at xtrtol=1` where named, one run folder each, on 2026-12-23. The
25 and 12.5 ps runs used the deck of commit 4510fbf, the 50 ps and reltol runs that of 561ad14 (the same
deck), and the xtrtol run that of 98a1eee. The idle deck ran through the same command bench from a scratch
configuration that includes the project's, with the channel deck and cases of 4510fbf (unchanged since), on
2026-12-23 and 24, and the deck of integrator and track-and-hold nodes on 2026-12-24 (7 and 10.5 CPU
minutes). The idle deck's runs took 6.5, 8, 12 and 20 CPU minutes at 50, 25, 12.5 and 6.25 ps, trim search
included. A run of the idle deck at 3.125 ps reached the 30-minute limit of its
scratch bench and gave nothing. A linearity_history run at 6.25 ps was stopped after 36 CPU minutes, because it could not have ended
within the time set for this work, and no corner but slow_cold was run.
