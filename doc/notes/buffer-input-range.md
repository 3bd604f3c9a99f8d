# Output buffer input range and the halves' gain at fast_hot

## Seen
The model bench missed inl at fast_hot with 1.702 % FS, and its ten mux mismatch decks gave a half-to-half gain
difference of 2.50 % at 3 sigma, against 0.82 % at tt and 0.40 % at slow_cold. The mux core has 96 npn13G2 and
2210 um2 of R_E a side, which cannot give that much. The decks of that run (the local .ci/run on a clean clone of
219ab1c, same circuits as main at 679e023) were run again with full sweeps of each half, -0.5 V to +0.55 V at the
mux input, 30 seeds, at fast_hot. The same deck gave the same output to the last digit.

| gain of A against B, 3 sigma, 30 seeds | fast_hot, before the fix |
|---|---|
| slope over +-50 mV around the pedestal, as the fit took it | 2.10 % |
| chord from the pedestal to the sample at 18 pC | 0.78 % |
| least-squares slope over the same range | 0.47 % |
| shape left after the chord gain is taken out | 5.0 mV |

With the mismatch of only one group of devices left on (mm_ok=0 on every other kit device, 10 seeds), the slope
at the pedestal took 2.96 % from the tails (XMTA, XMTB and their switches) and less than 0.4 % from each of the
other groups: 0.37 % from the compensation current sources, 0.22 % from the npn pairs, 0.11 % from R_E and
0.04 % from the compensation pmos. The fold sources, cascodes, loads and buffers are shared by the halves and
gave nothing. A tail 1 % stronger on half A alone (XMTA 10.1 um wide) raised A's slope at the pedestal by 1.17 %
and its chord by 0.43 %.

Note that holding a group nominal does not keep the other devices' random draws: with only the capacitors held,
which play no part in a DC sweep, every seed gave a different gain difference. So the groups above were each run
on their own, and their shares cannot be taken seed by seed from a run with every device drawn.

## Cause
A degenerated pair's gain hardly depends on its tail, so we looked at the transfer of the nominal mux and buffers.
The mux alone compresses (its slope falls from 1.991 at the centre to 1.901 at -0.49 V), but after the buffers the
slope rises from 1.993 to 2.320. The buffers expand at the bottom of their input range. At fast_hot the mux
output sits at 1.15 V, since its common mode is a resistor ratio times VREF (1.754 V there), so the low side goes
down to 0.73 V at the pedestal and 0.65 V at full scale. The buffer alone, swept at its input, left this error
against its value at 1.2 V:

| buffer input | 0.65 V | 0.70 V | 0.75 V | 0.80 V | 0.90 V |
|---|---|---|---|---|---|
| fast_hot, first buffer | -41.5 mV | -20.0 mV | -9.3 mV | -4.3 mV | -1.2 mV |
| tt, first buffer | -26.1 mV | -11.4 mV | -4.8 mV | -2.2 mV | -0.6 mV |
| fast_hot, buffer now | +0.06 mV | +0.13 mV | +0.16 mV | +0.16 mV | +0.13 mV |
| tt, buffer now | -0.16 mV | 0.00 mV | +0.07 mV | +0.10 mV | +0.11 mV |

The input pair's drains sit on the nmos mirror's gate voltage (0.86 V at fast_hot) plus the drop of the pmos
cascodes, whose gate CG is already near ground at these inputs. Below about 0.85 V the pair and the cascodes leave
saturation and the loop gain falls. The slope of the output there is steep, and the point on it depends on each
half's tail current through the mux output common mode (R_L times half the tail). So a tail mismatch of a few
tenths of a percent became a gain difference of several tenths at the pedestal, and the expansion alone left the
mux with its buffers 17.3 mV off a straight line over the held range.

The fit also measured the gain at the wrong place. The model scales each half's whole swing by its gain, and the
INL depends on each half's transfer from the pedestal to full scale. A slope over 100 mV at the bottom of the range
is the most sensitive point of the curve, so it overstated the difference even without the buffer's knee.

## Fix
The buffer change below is in the product since the bandgap reference landed: with VREF at 1.90 V on every corner
the mux output common mode at slow_cold (0.656 of VREF, from the fast_hot figures above) fell from about 1.35 V to
about 1.25 V by that ratio, nearer the first buffer's knee on
slow transistors, and the model's inl at slow_cold rose from 0.458 % to 0.530 % FS with the first buffer; with this
one it is 0.513 % FS (0.383 % at tt, 0.423 % at fast_hot; `signoff sim signoff/survey_pulse.toml model --corner
slow_cold,fast_hot,tt`, 2026-12-24, before and after the buffer change, on the circuits of the commit that landed
the bandgap). The model bench changes of this section (the chord gain over the held range, 30 seeds, both signs)
were made on a branch that was not kept, so their figures and those of the runs table below cannot be reproduced
from the repository, and they are not in the model bench.

In the buffer, the mirror M11 and M12 is 24 um / 0.5 um (was 24 um / 1 um), which lowers its gate voltage, and the
cascodes M9 and M10 are 48 um wide with eight fingers (was 24 um, four), which lowers their drop. The error stays
within 0.3 mV from 0.65 V to 1.9 V at tt, slow_cold and fast_hot. The shorter mirror also moves its pole up, so
the phase margin grows a little. The loop gain drops by 3.5 to 6 dB, which leaves a gain error below 0.1 %,
common to both halves.

| stab_buffer | tt | slow_cold | fast_hot | fast_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|---|
| phase margin, first buffer | 67.5 deg | 64.0 deg | 64.5 deg | 63.5 deg | 63.2 deg | 68.4 deg |
| phase margin, buffer now | 68.2 deg | 65.3 deg | 65.0 deg | 64.1 deg | 63.7 deg | 69.4 deg |
| loop gain, buffer now | 61.4 dB | 61.0 dB | 61.0 dB | 60.6 dB | 61.3 dB | 61.6 dB |

The model bench now sweeps each half of a mismatch deck over the held range at the mux input, from the halves'
mean pedestal to their mean sample at 18 pC, and takes each half's gain as the chord over that range
(fit::half_difference). Each half starts at zero input and a pwl source walks it to the bottom of the range and
then up to the top, because a deck that started at the bottom hung in ngspice's operating point for one seed at
slow_cold (seed 12, half A, gmin and source stepping failed and the transient operating point ran for more than
ten minutes). The values at the bottom and the top are the same either way to 1e-8 V. The bench runs 30 seeds
instead of 10, because the spread of a 3 sigma figure from 10 samples is about 24 % and from 30 about 13 %. A
deck takes 13 to 49 s at slow_cold, so the 30 decks take about 9.5 minutes there, against about 4.5 minutes at
fast_hot for decks that started at the bottom and 1.2 minutes for the ten short decks before. The bench also runs
the model with the halves' differences the other way round and reports the worse inl, because a die is as likely
to have either half the higher.

## What is left at fast_hot
With the halves matched, the model still gives 0.435 % at fast_hot (model_params_nominal.txt of the run below), and
0.137 % with the mux residual (comp_m2, comp_m3) set to zero. Without the buffer's expansion the mux with its
buffers now compresses at fast_hot, 4.9 mV off a straight line over the held range against 1.2 mV at tt. The
compensation current is a weak knob there (12 uA instead of 20 uA only brings it to 4.0 mV, and raises the gain by
about 1 %), so the rest belongs to the compensation's temperature behaviour, which is set by each pair's R_C in the
mux core. The same compression shows in the transistor linearity bench at fast_hot, where each half's deviation
from its own line grew from 0.157 % to 0.17 % FS, still within its 0.3 %.

## Runs
Every run was made on 2026-12-22 in the worktree of this change. The buffer was rebuilt again on 2026-12-23 in the
bandgap bias variant (note on the bandgap bias variant), whose patch is kept beside that note.

| run | commit | figures |
|---|---|---|
| `signoff sim signoff/survey_pulse.toml model --corner fast_hot`, before the change | 679e023 | inl_pct 1.702, half_gain_diff_3sigma 2.50 % |
| `signoff sim signoff/survey_pulse.toml stab_buffer --corner tt,slow_cold,fast_hot` | branch not kept | pm_deg 68.2 / 65.3 / 65.0 |
| `signoff sim benches/crossings.toml stab_buffer --corner fast_hot_low,slow_mos_fast_passives,fast_mos_slow_passives` | branch not kept | pm_deg 64.1 / 63.7 / 69.4 |
| `signoff sim signoff/survey_pulse.toml model --corner tt` | branch not kept | inl_pct 0.313 with A the higher, half_gain_diff_3sigma 0.27 %, half_offset_diff_3sigma_v 5.0 mV |
| `signoff sim signoff/survey_pulse.toml model --corner fast_hot` | branch not kept | inl_a_high_pct 0.507, inl_b_high_pct 0.568, inl_pct 0.568, half_gain_diff_3sigma 0.30 %, half_offset_diff_3sigma_v 5.5 mV |
| `signoff sim signoff/survey_pulse.toml model --corner slow_cold` | branch not kept | inl_a_high_pct 0.397, inl_b_high_pct 0.312, inl_pct 0.397, half_gain_diff_3sigma 0.22 %, half_offset_diff_3sigma_v 4.3 mV |
| `signoff sim signoff/survey_pulse.toml model --corner fast_hot` | branch not kept | the same figures as the earlier fast_hot run to every printed digit, 3.4 minutes for the 30 decks |
| `signoff sim signoff/survey_pulse.toml model --corner tt` | branch not kept | inl_a_high_pct 0.313, inl_b_high_pct 0.377, inl_pct 0.377, half_gain_diff_3sigma 0.27 % |
| `signoff sim signoff/survey_pulse.toml linearity --corner fast_hot` | branch not kept | line_dev_a 0.167 %, line_dev_b 0.175 % (0.157 % and 0.158 % in the local .ci/run on 219ab1c), gain_a 0.0998 V/pC |

The first runs on that branch started each mismatch half at the bottom of the range, the later ones at zero
input. The sweeps of the decks before the change, the group runs and the
buffer sweeps were scratch decks built from the runs' own decks, which are not kept.
