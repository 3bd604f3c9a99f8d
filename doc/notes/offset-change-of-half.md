# Offset of the halves: the change of half carries the integrator otas' offsets

## Seen
The offset bench gave 35.3 mV at 3 sigma at tt and 41.3 mV at slow_cold (30 samples each) against the
specification's 15 mV. With ten samples at tt it gave 32.9 mV (the copy of the deck described below). Holding
the four otas nominal had brought it to 2.7 mV, so the otas carried it, but the reset is meant to store each
integrator ota's offset on C_F and the track-and-hold is auto-zeroed.

## Transfer of each ota's offset
A 5 mV source was put in series with the non-inverting input of one ota at a time in a nominal copy of the
offset deck at tt, which also read the integrator outputs, the track-and-hold outputs and the virtual grounds.
The transfer is the change of diff_mv over the 5 mV.

| ota with 5 mV | change of diff_mv | transfer | held sample of its own half | held sample of the other half |
|---|---|---|---|---|
| integrator A | +6.84 mV | +1.37 | +2.2 mV | -1.15 mV |
| integrator B | -6.87 mV | -1.37 | +2.2 mV | -1.15 mV |
| track-and-hold A | -0.28 mV | -0.06 | | |
| track-and-hold B | not run | | | |

The track-and-hold's auto-zero works. The integrator otas' offsets reach the output with a gain above one, and
each also moves the other half's sample. The same copy of the deck with mismatch (ten samples, the offset
bench's seeds) read each integrator ota's offset as its virtual-ground differential in reset. The ota offset
is 5.6 mV sigma, and diff_mv follows 1.37 times the difference of the two integrator otas' offsets with a
residual of 1.6 mV sigma (26.0 mV against 25.8 mV predicted in the largest sample). Without that term 4.8 mV
at 3 sigma is left, which is the mux, the gm and the rest.

## Cause
While a half integrates, its virtual ground sits at its own ota's offset, because the reset stored that offset
on C_F. At each change of half the steering is make-before-break, so for about 0.6 ns both halves' virtual
grounds are joined through the steering switches, and the incoming half was still in reset for the first 0.35
ns of it. Each ota then pulls the other's virtual ground towards its own offset. The charge that moves goes
onto the integrating half's C_F, and the incoming half stored a virtual ground that the other half had pulled,
not its own offset. The phases bench also showed that the incoming half's steering closed about 300 ps before
the outgoing track-and-hold's auto-zero switch opened, so the outgoing sample took part of this disturbance as
well.

Three other orders were tried on the nominal deck with 5 mV on integrator A's ota:

| order at the change of half | transfer |
|---|---|
| as built: make, incoming reset opens, outgoing auto-zero opens, break | 1.37 |
| incoming reset opens first, make after the outgoing auto-zero, both halves integrate through the overlap | 1.7 |
| make after the outgoing auto-zero, incoming reset opens 170 ps after the break | 0.45 |
| as above with the reset opening 640 ps after the break (built) | 0.27 |

Both halves integrating through the overlap is the worst case, so the incoming half must stay in reset until
the outgoing half has let go, and then long enough for its own virtual ground to settle back to its own
offset.

## Fix, tried and not yet in the product
The order below was built into the phase driver on its own branch and measured there. That branch was not kept,
so its figures below cannot be reproduced from the repository. It is not merged: it changes the phase order of the plan and opens a dead time at each change of half, so it first gets
the review that a change of architecture gets, and the whole-channel benches at every corner.

The tried phase driver sets this order at every change of half:

1. The outgoing track-and-hold's auto-zero switch opens (its sample is taken).
2. The incoming half's steering closes, one break delay after its phase edge.
3. The outgoing half's steering opens, two break delays after its phase edge.
4. The incoming half's reset opens, fourteen inverter delays after its phase edge.

| figure of the phases bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| make after the outgoing auto-zero opens (make_after_az_ps) | 198 ps | 209 ps | 176 ps |
| steering overlap (overlap_ps) | 578 ps | 514 ps | 637 ps |
| reset opens after the break (rst_after_break_ps) | 643 ps | 544 ps | 750 ps |

The reset's end is a chain of the same long-channel inverters that set the break, so the margin follows the
break over the corners. The steering's predriver became an AND-OR of the phase, its one-delay copy and its
two-delay copy, so the make moved later by one delay and the overlap kept its length.

The cost is a dead time at each change of half. From the outgoing auto-zero to the incoming reset's end (1.4
ns at tt, 1.3 to 1.6 ns over the corners) the gm current goes into a half that is either sampled already or
still in reset, so that charge is in no sample. Before the change this gap was well under 0.1 ns in the
nominal deck's waveforms. The integrated window is about 5% shorter than a period, the trim takes back the
gain, and the idle pedestal moves up by about 49 mV at tt at trim code 3 (-814 to -766 mV), which adds to the
pedestal margin. A pulse whose rise falls in the dead time loses part of it, so the window latency in the
datasheet must be read again.

## Runs
Scratch copies of the project with the ota instances replaced by forced-offset or nominal variants (not kept),
signoff sim of the offset deck with the extra readings at tt, nominal and with ten samples, 2026-12-22, on
679e023 and on the phase driver of the branch that was not kept. The orders were tried as netlist variants of the phase driver in
the same copies, with the phases bench at tt, slow_cold and fast_hot.

Before and after at tt (the before run is the scratch copy of the offset deck with the extra readings, whose
circuit and timing are those of 679e023):

| figure | before | after |
|---|---|---|
| offset_diff, 3 sigma of 10 samples | 32.85 mV | 7.55 mV |
| diff_mv, samples 1 to 10 | 26.00, -9.44, -4.34, -4.39, -4.68, -4.42, 1.00, -4.24, -17.98, 5.75 | 4.59, -1.70, -1.37, -1.48, 0.00, -1.89, -1.32, -2.10, -4.60, 3.49 |
| lowest ped_margin_mv of the 10 samples | 91.6 mV | 146.9 mV |
| residue_a / residue_b | 0.350 / 0.371 % FS | 0.118 / 0.118 % FS |
| gain_err_pct (function), trim code | 2.61 % | 0.044 %, code 2 |
| idd_ma | 13.92 mA | 13.93 mA |
| stab_integrator dm / cm, stab_track_hold dm / cm, stab_buffer | 74.3 / 61.1, 76.1 / 61.8, 67.5 deg | the same |

The after figures come from `signoff sim signoff/survey_pulse.toml offset --corner tt --samples 10 -j 2`, and
`function`, `residue`, `stab_integrator`, `stab_track_hold` and `stab_buffer` with `--corner tt`, 2026-12-22,
on the phase driver of this note. The before figures of residue, function and stability are the README's. The
gain at trim code 3 with the tried order is 0.0935 V/pC, so the trim search picks code 2 at tt. Linearity, the model, stress,
power_order and the residue at slow_cold and fast_hot have not been run with the new order.

## Still open at slow_cold
At slow_cold the offset bench gives 21.7 mV at 3 sigma from ten samples (`signoff sim
signoff/survey_pulse.toml offset --corner slow_cold --samples 10 -j 2`, 2026-12-22, on the branch that was not kept), against 41.3 mV
from 30 samples before, so the row is still missed there (samples 1 to 10: 17.30, -6.21, -1.38, -1.26,
-2.92, -1.41, 0.44, -6.72, -9.61, 4.39 mV). The nominal deck with 5 mV on integrator A's ota gives a transfer
of 0.87 at slow_cold against 0.27 at tt, and nearly all of it is in A's own held sample (+2.1 mV). It did not
move when the reset was made to open 1.47 ns after the break instead of 0.54 ns (0.87), nor when the overlap
was cut from 514 to 304 ps (0.85), so it is not the settling or the overlap that the fix above deals with. Its
cause is not found yet.

| run at slow_cold, 5 mV on integrator A's ota | diff_mv | transfer |
|---|---|---|
| nominal, built order | 0.14 mV | |
| built order | 4.48 mV | 0.87 |
| reset opening 1.47 ns after the break | 4.43 mV | 0.86 |
| overlap 304 ps | 4.41 mV | 0.85 |
