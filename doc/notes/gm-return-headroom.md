# gm return sources out of saturation at 3.0 V and 105 C

## Seen
On slow transistors with wcs passives at 105 C and 3.0 V the function bench loses 17.6 % of its gain with the die's
code (note on the gain with the die's trim code held). The gm_balance bench at that crossing puts the gm's output
common mode 241 mV from VREF where its return sources balance the tail (limit of the project's row: 150 mV), with
the loop's transconductance down to 55 uA/V from 83 uA/V at 3.6 V. An operating point of the same bench shows
why: with the outputs at VREF (2.105 V) the return source MPF1 has 0.387 V across it against a saturation voltage
of 0.475 V, the pedestal source MB5 0.385 V against 0.471 V, and the loop's source MP1 0.409 V against 0.371 V.
Each sits on about 0.5 V of rppd degeneration, and VREF, which follows the rppd sheet, is highest exactly there.

## Cause
The return, pedestal and reference pmos run at about 5 uA per um of width with 0.5 V of degeneration, so they
need about 1.0 V between AVDD and the gm outputs. At 3.0 V with VREF at 2.1 V they get 0.9 V. Out of saturation
their output resistance collapses, the common-mode loop loses most of its range, and the pedestal current falls.

## Fix
Every one of these pmos and their reference now runs at half the current density (twice the units) over a
degeneration resistor cut to 0.6 of its length, so each mirror keeps its ratio and its tracking of the tail and
needs about 0.3 V less between AVDD and the gm outputs. This was first kept as a variant; it is now in the gm
schematic, together with the bandgap reference and the PTAT tail (note on the gain with the die's trim code held),
which put VREF at 1.90 V on every corner, 0.2 V below where slow passives and 105 C had put it. Figures of the
variant alone, on the reference that followed the rppd sheet:

| figure | before | return sources at half density |
|---|---|---|
| gm_balance at ss, wcs, 105 C, 3.0 V | 240.6 mV, 55.4 uA/V | -50.4 mV, 82.3 uA/V |
| gm_balance at the corners, tt / slow_cold / fast_hot | -2.1 / -0.1 / 23.6 mV | -13.6 / -50.7 / 10.8 mV |
| function at ss, wcs, 105 C, 3.0 V, die code 0 | 17.64 % | 13.94 % |
| function at ss, wcs, 105 C, 3.6 V / -40 C, 3.6 V | 7.95 / 6.85 % | 7.59 / 6.83 % |
| function at slow_cold | 0.55 % | 1.73 % |
| stab_integrator DM / CM at tt, slow_cold, fast_hot | 74.3 / 61.1, 70.6 / 64.4, 68.2 / 58.3 deg | unchanged to 0.1 deg |

With the bandgap, the PTAT tail and the flat pedestal, gm_balance runs from -115.1 to 90.2 mV over the twelve
crossings of tt, slow_cold's and fast_hot's transistors and passives with -40 and 105 C and 3.0 and 3.6 V
(`signoff sim signoff/survey_pulse.toml bias gm_balance --corner tt,slow_cold,fast_hot --at temp=-40,105 --at
vdd=3.0,3.6`, 2026-12-24), within the project's 150 mV; the loop's transconductance stays between 88 and 113
uA/V. The pedestal's common-mode half is a flat current while the returns follow the PTAT tail, so the balance
now moves with temperature (-115 mV at slow_cold, -40 C, 3.6 V, +90 mV at fast_hot, 105 C, 3.0 V).

## The rest of the loss
With the return sources at half density alone, integrator A's step at ss, 105 C is 0.376 V at 3.0 V against
0.381 V at 3.6 V, but the track-and-hold keeps only 0.363 V against 0.390 V. The ota of both blocks runs out of
room at 3.0 V: the gate G of its input cascodes has to sit about 1.96 V above the tail, so at 3.0 V G stops near
2.9 V and the input npn Vce falls to 0.34 V (0.70 V at 3.6 V). The hv cascode's body effect makes this step
large. With VREF at 1.90 V the tail sits 0.2 V lower and the input npn keep 0.44 V (integrator) and 0.43 V
(track-and-hold) at ss, 105 C, 3.0 V, against 0.66 and 0.73 V at 3.6 V. The integrator then keeps 0.990 of its
3.6 V step, and the track-and-hold's gain (held step over the integrator's step at the moment it stops tracking)
is 0.930 at 3.0 V against 0.972 at 3.6 V, about 4 % of the gain at that crossing, which the trim bank's margin
now carries. The ota's cascode bias is not changed.

## Runs
The figures of the variant alone are all on 2026-12-23 with the patch applied to 072763a: `signoff sim signoff/survey_pulse.toml gm_balance` at the
corners and at -40 and 105 C with 3.0 and 3.6 V, `signoff sim ... function --corner slow_cold`, `signoff sim ...
stab_integrator`, and the function deck of the ss crossings at 105 C again with the integrator's, the
track-and-hold's and the ota's nodes saved and read 1 ns before the window ends (304 ns) and at the sampling
points. The figures of main come from `signoff sim ... gm_balance` at the ss crossings and `function` on
18af3b3 (the function benches of both commits are the same), the operating point from the gm_balance deck at the
ss, 105 C, 3.0 V crossing with `show` of the three pmos, and main's gm_balance and stab_integrator figures at the
corners from the results table of the README. The figures with the bandgap come from the function
deck of the ss crossings at 105 C (C_F fixed part still 0.80, code 0) run again on 2026-12-24 with the
integrator's, the track-and-hold's and the ota's nodes and TRKA saved, the integrator's step read where TRKA
falls and the held step at 327.5 and 377.5 ns.
