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

## Variant
The patch beside this note halves the current density of every one of these pmos and their reference (twice the
units) and cuts each degeneration resistor to 0.6 of its length, so each mirror keeps its ratio and its tracking
of the tail. Figures with the variant:

| figure | main | variant |
|---|---|---|
| gm_balance at ss, wcs, 105 C, 3.0 V | 240.6 mV, 55.4 uA/V | -50.4 mV, 82.3 uA/V |
| gm_balance at the corners, tt / slow_cold / fast_hot | -2.1 / -0.1 / 23.6 mV | -13.6 / -50.7 / 10.8 mV |
| function at ss, wcs, 105 C, 3.0 V, die code 0 | 17.64 % | 13.94 % |
| function at ss, wcs, 105 C, 3.6 V / -40 C, 3.6 V | 7.95 / 6.85 % | 7.59 / 6.83 % |
| function at slow_cold | 0.55 % | 1.73 % |
| stab_integrator DM / CM at tt, slow_cold, fast_hot | 74.3 / 61.1, 70.6 / 64.4, 68.2 / 58.3 deg | unchanged to 0.1 deg |

It gives back about a third of the loss, not enough for the row, and it is not merged: no other whole-channel
bench has run with it, and the model's inl at slow_cold (0.458 % against 0.5 %) was not checked.

## The rest of the loss
With the variant, integrator A's step at ss, 105 C is 0.376 V at 3.0 V against 0.381 V at 3.6 V, so the
integrator now loses 1.4 %, but the track-and-hold keeps only 0.363 V against 0.390 V. The ota of both blocks
runs out of room at 3.0 V: the gate G of its input cascodes has to sit about 1.96 V above the tail (3.36 V at
3.6 V), so at 3.0 V G stops at 2.91 V, the input npn collectors fall to 1.77 V and the input npn Vce to 0.34 V
(0.70 V at 3.6 V). The hv cascode's body effect makes this step large, and the fix belongs to the ota's cascode
bias or to a lower VREF. It is not built.

## Runs
All on 2026-12-23 with the patch applied to 072763a: `signoff sim signoff/survey_pulse.toml gm_balance` at the
corners and at -40 and 105 C with 3.0 and 3.6 V, `signoff sim ... function --corner slow_cold`, `signoff sim ...
stab_integrator`, and the function deck of the ss crossings at 105 C again with the integrator's, the
track-and-hold's and the ota's nodes saved and read 1 ns before the window ends (304 ns) and at the sampling
points. The figures of main come from `signoff sim ... gm_balance` at the ss crossings and `function` on
18af3b3 (the function benches of both commits are the same), the operating point from the gm_balance deck at the
ss, 105 C, 3.0 V crossing with `show` of the three pmos, and main's gm_balance and stab_integrator figures at the
corners from the results table of the README.
