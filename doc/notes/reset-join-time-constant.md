# Cases lost with the gain mend: the reset join's time constant and the track-and-hold at slow_cold

## Seen
The gain mend (bandgap VREF, PTAT gm tail, C_F's fixed part at 0.76) lost three cases that had held: the model's
inl at slow_cold (0.458 to 0.513 % FS against 0.5 %), residue_a at slow_cold (0.185 to 0.260 % FS) and residue_b
at fast_hot (0.171 to 0.247 % FS), each against the 0.2 % of the specification (the local .ci/run on clean
clones of 4766fbe and 2d83a76). Each stays in signoff.toml as a row of its own (inl_slow_cold,
residue_a_slow_cold, residue_b_fast_hot), because the specification's rows already missed at another corner and
so did not mark the lost corner.

## Cause at fast_hot
A scratch copy of the residue deck at fast_hot (code 6) saved the integrator's inner nodes. Half A's next sample
after full scale ends its integration 2.64 mV above the pedestal sample's, the track-and-hold passes 2.58 mV and
the mux doubles it to the 4.98 mV at the output, so the residue is in the integrator's reset. At the end of the
reset the voltage across C_F still differs by 3.4 mV between the two cases:

| fast_hot, half A, 330 ohm join | after full scale | after the pedestal |
|---|---|---|
| virtual grounds' difference as the clear opens (322.3 ns) | +42 mV | -56 mV |
| voltage across C_F as the clear opens | -33 mV | +41 mV |
| virtual grounds' difference 1 ns before the reset ends | -0.1 mV | -0.1 mV |
| voltage across C_F 0.4 ns before the reset ends | -1.6 mV | +1.8 mV |

The reset's first step leaves the ota ringing back from the step that shorting its output onto the virtual
ground gives, and in the second step C_F follows the virtual grounds through the join with the time constant
R_join times C_F over two. With two tgates (330 ohm a side) and C_F at code 6 (1.15 of nominal, against 1.06 at
code 4 before the mend) that is about 1.5 ns, the same as the ota's own recovery, so C_F still lags by
millivolts when the reset opens, with the sign of the sample before it.

## Fix
The join is one tgate and 84 ohm of rsil, about 205 ohm a side, the value that met the residue rows at fast_hot
on the earlier channel (note on the join resistance). The time constant falls to about 0.95 ns.

| residue, % FS (half A / half B) | tt | slow_cold | fast_hot |
|---|---|---|---|
| 330 ohm join (main before this change) | 0.353 / 0.366 | 0.260 / 0.459 | 0.249 / 0.247 |
| 205 ohm join | 0.145 / 0.155 | 0.286 / 0.502 | 0.054 / 0.059 |

residue_b_fast_hot holds again and the tt figures meet the row, but slow_cold loses 0.026 and 0.043 % FS (under a
tenth of each figure), so residue_a_slow_cold stays missed; it is traced into the track-and-hold (below). The model's
inl at slow_cold moves from 0.513 to 0.510 % FS, still above 0.5 %: half A's fitted gain is 0.0919 V/pC with k2
8.4e-4 /pC against 0.0983 V/pC and -1.7e-4 /pC for half B, the same bend above the pedestal as before. At tt and fast_hot the inl falls from 0.383 and 0.423 % to 0.323 and 0.320 % FS (the local .ci/run of 2026-12-24 on a clean clone of this change, which did not land; its work is in fdab959).

| stab_integrator, phase margin (dm / cm) | tt | slow_cold | fast_hot |
|---|---|---|---|
| 330 ohm join | 74.3 / 61.1 deg | 70.6 / 64.4 deg | 68.2 / 58.3 deg |
| 205 ohm join | 70.7 / 61.1 deg | 70.8 / 64.4 deg | 63.0 / 58.3 deg |

The earlier attempt at 205 ohm was left out because the stability bench's fourth configuration (the gm's
common-mode loop, in integrate, where the join is open) found no operating point at fast_hot: Newton from the
ramp's end values went to NaN in an npn's self-heating node. It does the same now. Nodesets for the join's middle
node and for the fourteen ota nodes that the bench did not list did not help. With self-heating off in every
npn13G2 for that configuration alone (`alterparam npn13G2 selft = 0`), the operating point converges; on the
330 ohm channel, where both converge, that configuration gave an ugf of 2.718 MHz and 100.06 deg either way.

## Slow_cold: the track-and-hold's unsteady hold
This section's runs were read first as a cause in the track-and-hold; the next section finds the residue made in
the integrator's reset, and the track-and-hold only changing how much of it reaches the read.

A scratch copy of the residue deck at slow_cold (code 1, 330 ohm join) saved the track-and-hold's and its ota's
nodes. The integrator's two samples differ by 5.2 mV, the track-and-hold's by 2.7 mV, and track-and-hold A's held
value is not steady in its hold period:

- Between the track switch opening and the flip closing both plates of each hold capacitor float, and they rise by
  0.25 to 0.3 V in common mode. At the flip the bottom plates step by a further +0.3 V differential.
- The input npn on the side that takes the tail (XQ2 for a sample below the middle of the range) pulls its fold
  node F2 from 2.6 V to 1.08 V, because the tail (about 210 uA) exceeds the fold source (140 uA), and its collector
  falls to its emitter (1.056 against 1.028 V at 362 ns): it saturates for about 5 ns. In hold at slow_cold that
  npn keeps only 0.6 V of Vce, because the cascode gate G sits 0.15 V under AVDD.
- Ten ns after the flip the ota's input still carries -27 mV and the output common mode sits 70 to 90 mV above
  VREF. About 1 ns later, near the CLK edge at mid-period and before integrator A's reset starts, the held value
  moves by about +25 mV and settles near -389 mV, against about -420 mV at the integrator's output as the track
  switch opened.

So the held samples near the bottom of the range at slow_cold depend on how the ota leaves that state, which is
also where the linearity_history bench's compression near the pedestal and its time-step dependence arise (note
on linearity with history). The held value moved because the saturated input npn drew its base current from the
floating bottom plate. The track-and-hold's ota now has a clamp on each fold node (note on linearity with
history), which keeps the held value steady through the hold.

Four variants, run on the residue deck at slow_cold, made the figure worse and are kept as patches beside this
note:

| variant (residue deck at slow_cold) | join | residue_a | residue_b |
|---|---|---|---|
| none | 330 ohm | 0.260 % | 0.459 % |
| collector cascodes M24, M25 twice as wide (th-ota-wide-cascode.patch) | 330 ohm | 0.464 % | 0.567 % |
| fold sources M5, M6 at 200 uA (th-ota-fold-current.patch) | 330 ohm | 0.571 % | 0.532 % |
| both (th-ota-cascode-and-fold.patch) | 330 ohm | 0.667 % | 0.613 % |
| none | 205 ohm | 0.286 % | 0.502 % |
| 0.25 pF from each bottom plate to ground (th-bottom-plate-caps.patch) | 205 ohm | 0.497 % | 0.574 % |
| the same at 0.5 pF (18.2 um square) | 205 ohm | 0.640 % | 0.657 % |

In each of them the held value still moved by 23 to 35 mV between 367 and 377.5 ns.

In the ota, the collector cascodes' gate G follows the tail through R8 and the diode M23, so G sits a cascode's
Vgs above the input npn's collector; with the hv nmos cascodes at slow_cold that leaves G 0.15 V under AVDD, and a
common-mode rise at the ota's input that G cannot follow is taken out of the input npn's Vce. npn13G2 cascodes and
bias diode in place of M23 to M25 (th-ota-npn-cascode.patch) lower G by the difference of Vgs and Vbe. On the
residue deck at slow_cold with the 205 ohm join (code 1), as scratch decks in ngspice on 2026-12-25:

| variant | residue_a | residue_b | pedestal A / B |
|---|---|---|---|
| none (the same deck as signoff's residue run) | 0.286 % | 0.502 % | -804.4 / -808.3 mV |
| npn cascodes and bias diode (th-ota-npn-cascode.patch) | 0.228 % | 0.476 % | -797.0 / -801.3 mV |

It is the first change that moves both halves the right way, but neither meets 0.2 %, and half B keeps 9.5 mV, so
the cascode's headroom is not the whole cause. It is not merged: it changes the ota of all four integrators and
track-and-holds, and no other bench or corner was run with it.

The input npn saturates because the whole tail (about 210 uA) exceeds a fold source (140 uA), so a fold node falls
until the cascode and the npn leave saturation. A pmos diode from AVDD on each fold node (th-ota-fold-clamp.patch)
should catch the fold node about a threshold under AVDD and keep the npn's Vce. The residue deck at slow_cold from
the local .ci/run on 757a328 (205 ohm join, code 1, trapezoidal integration at xtrtol 5), run again in ngspice with
only the ota's netlist changed, 2026-12-25:

| variant | residue_a | residue_b |
|---|---|---|
| none (that .ci/run) | 0.287 % | 0.498 % |
| fold clamp, m=2 | 0.553 % | 0.563 % |
| fold clamp, m=4 (th-ota-fold-clamp.patch) | 0.551 % | 0.555 % |
| fold clamp, m=8 | 0.540 % | 0.551 % |
| npn cascodes and bias diode (th-ota-npn-cascode.patch) | 0.288 % | 0.472 % |
| both, clamp m=4 | 0.559 % | 0.568 % |

The clamp doubles the residue of both halves at every size, so catching the fold node does not mend the residue.
It shows it instead: the unclamped track-and-hold's saturation compressed the samples near the pedestal, and with
the clamp the integrator's 5.6 mV reaches the read whole (0.55 % FS). The product now clamps only the
track-and-hold's ota, which keeps the residue at tt and fast_hot within 0.2 % FS (note on linearity with history).
The npn cascodes at this setting keep half A where it was (0.228 % with gear at xtrtol 3 above), so their gain
there is within the 0.03 % FS that the integration setting moves a residue. Of these variants only the clamp is in
the product, and on the track-and-hold's ota alone.

## Slow_cold: the residue is made in the integrator's reset
The residue deck at slow_cold of the local .ci/run on 757a328, run again in ngspice with the inner nodes saved
(2026-12-25), compares each half's sample after full scale ("next") with the one after it ("ped"). Half A's
integrator ends its reset with both cases within 0.15 mV at its output, but its integration then ends 5.6 mV apart
(integrator A 331.4 to 357.3 ns against 381.4 to 407.3 ns; -402.6 against -408.2 mV 0.2 ns before the
auto-zero opens), and half B's likewise 5.6 mV. With the kick of the hold capacitors taken out (below) the
difference is already 4.7 mV 1.1 ns after the reset opens (331.9 ns), so it is the voltage that C_F keeps from the
reset: the virtual grounds' difference is still ringing with the
sign of the sample before when the reset ends (after the clear opens at 324 ns: +20, -17, -6, -3, -1.3 mV at 324,
326, 328, 330 and 331.5 ns after full scale, against -30, +15, +15, +7, +1.6 mV after the pedestal), and C_F,
joined through the 205 ohm join, stores it with a lag. It is the same mechanism as at fast_hot before the join
change, with a slower ota recovery.

Track-and-hold A then holds the 5.6 mV faithfully (5.56 mV between the cases at 368 ns, 10 ns after the flip),
but integrator A's next reset (368.9 ns) disturbs the held value by several mV while the track-and-hold is still
settling, and at the read (377.5 ns) 2.95 mV of it is left (half B 4.8 mV), so the output's 0.287 and 0.498 % FS
are the integrator's 0.56 % FS less what the track-and-hold's unsteady hold happens to take off. Two scratch
changes show this:

| scratch change (residue deck at slow_cold, trapezoidal integration at xtrtol 5) | integrator, A / B | held at the read, A / B | residue_a / residue_b |
|---|---|---|---|
| none | 5.6 / 5.6 mV | 2.95 / 4.80 mV | 0.287 / 0.498 % |
| each hold capacitor shorted by an ideal 50 ohm switch for 1.25 ns before tracking starts, which removes the kick of the previous sample into the integrator (119 mV between the cases on the integrator's output 3.1 ns after the reset opens, 16 mV with the short) | 5.5 / 5.6 mV | 2.97 / 4.44 mV | 0.339 / 0.463 % |
| 600 ohm in series with each track switch | 5.5 / 5.6 mV | 0.39 / 3.54 mV | 0.026 / 0.309 % |

The series resistance leaves the integrator's 5.6 mV as it was and changes only what part of the held value's
wobble the read catches, and it moves the pedestal by +55 mV at
slow_cold (+29 mV at tt, +22 mV at fast_hot), since the hold capacitors lag the integrator's ramp; the residue
with 300, 900, 1500 and 3000 ohm was 0.060 / 0.384, 0.036 / 0.336, 0.129 / 0.323 and 0.232 / 0.464 %, and with
600 ohm at tt and fast_hot 0.112 / 0.155 and 0.035 / 0.044 %. These runs used an ideal resistor. It is not a mend
of the cause and is kept only as a patch (th-track-series-resistance.patch, with rppd of about 600 ohm). With that
patch, `signoff sim signoff/survey_pulse.toml model residue --corner slow_cold` on a scratch worktree of 2c2070d
gave inl 1.722 % FS and model_agreement 1.254 % FS at slow_cold (against 0.509 and 0.275 %), at trim code 0 in place of 1, and residue 0.136 /
0.225 %, so it also costs the model's rows. Raising the pedestal directly (the gm's pedestal
source at 25 or 24 of its 26 units, with its degeneration scaled) made slow_cold worse (0.351 / 0.510 % at 25
units) and tt worse (0.191 / 0.186 % at 24), and fast_hot better (0.007 / 0.023 % at 24), so the residue does not
follow the pedestal's place in the range in one direction. The 25-unit variant is kept as gm-pedestal-source-25.patch.

What would mend it is a reset whose virtual grounds have settled before C_F is let go: a longer second step (the
reset now takes the second half of the period only, 319.0 to 331.9 ns, while integrator A is idle from 307 ns),
or a better damped ota recovery in the reset at slow_cold. Both touch the phase plan or the ota of all four
loops and were not tried.

## Runs
On 2026-12-24, in the worktree of this change:
- `signoff sim signoff/survey_pulse.toml residue --corner slow_cold,fast_hot` before the change, and with the
  205 ohm join at slow_cold, fast_hot and tt.
- `signoff sim signoff/survey_pulse.toml model --corner slow_cold` with the 205 ohm join.
- `signoff sim signoff/survey_pulse.toml stab_integrator --corner fast_hot` before the change, with the 205 ohm
  join before the bench change (no operating point in the fourth configuration) and with both changes at tt,
  slow_cold and fast_hot.
- The scratch decks (inner nodes of the residue deck at fast_hot and slow_cold, the fourth stability
  configuration alone with the extra nodesets and with self-heating off, the ota and bottom-plate variants) were copies of
  those runs' decks with their save lines or cells changed, in ngspice, and are not kept.

On 2026-12-25:
- The residue deck at slow_cold of the local .ci/run on 757a328, and those at tt and fast_hot, run again in
  ngspice with the inner nodes saved and with one change each: the fold clamp, the npn cascodes, both, an ideal
  resistor in series with each track switch, an ideal switch across each hold capacitor before tracking, the
  gm's pedestal source at 25 or 24 units. The decks were copies of that run's folders, not kept.
