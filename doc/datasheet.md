# survey-pulse datasheet

survey-pulse is a fully differential, interleaved gated integrator for photomultiplier readout on IHP SG13G2.
It takes the photomultiplier current across a 50 ohm termination and delivers one held differential sample every
25 ns, at 0.1 V/pC nominal and +-1 V full scale, into an ADC driver of 5 pF per side.

## How it works

A degenerated npn pair (16 instances a side, R_E about 200 ohm, 1 mA tail) turns the input voltage into a
differential current of v / (R_E + r_e). Its collectors sit under hv nmos cascodes near 1.5 V, and the bias
current is returned by degenerated pmos sources, of which a fifth is under a common-mode loop of its own. A
constant 60 uA differential current sets the pedestal, so that a sample at zero charge sits near -0.8 V and a
full-scale charge of 17 pC reaches about +0.85 V.

The current goes into integrator A in one period and into integrator B in the next. The steering is
make-before-break, so the gm collectors are never left open. Each integrator is a folded-cascode ota with an
npn input pair and a Miller output stage, with about 4 pF of MIM feedback capacitance per side and a 3-bit trim
bank (0.80 + 0.065 x code of nominal). In reset the ota is shorted and the output plates of C_F are shorted to
each other, so the ota offset is stored on C_F and does not reach the output.

At the end of its period each integrator is sampled by a bottom-plate flip-around track-and-hold with 1 pF per
side, whose ota is auto-zeroed while tracking. The held half is picked by a gain-of-two npn multiplexer, folded
onto pmos cascodes and linearised by parallel compensation ("The mixed analog/digital shaper of the LHCb
preshower", section II): a small pmos pair beside each npn pair lowers the emitter load of the opposite branch as
the signal grows, which cancels the pair's Vbe compression without spending a Vbe of headroom. Two always-off
dummy pairs with crossed collectors cancel the feedthrough of the deselected pair. A class-AB buffer on each side
drives the 5 pF load.

A SystemVerilog sequencer, clocked on both edges of CLK, makes the steer, reset and hold phases; the phase
drivers lift them to AVDD and add the fine order of the track-and-hold switches (bottom plate, input, flip).

## Timing

| event, for half A | time |
|---|---|
| A integrates (P0) | one CLK period, rising edge to rising edge |
| track-and-hold A holds, mux selects A | the next period (P1) |
| integrator A in reset | the second half of P1 (CLK low) |
| held sample valid | 22.5 ns after the CLK rising edge that opens P1 |
| RST_N released | half A integrates in the second CLK period after release; the first held sample after release is still settling and is not valid |

## Electrical figures

The figures below are from the schematic (no layout is drawn yet), with the kit's models and estimated wire
loads, each from one `signoff sim` run named beside it. The full list of rows, with every corner, is in the
README's results table and in CI's output.

FIGURES_TABLE

## Plots

![held samples on a pulse train at tt](demo_samples.png)

![error of mux and buffers against input, four compensation settings, tt](mux_compensation.png)

## Open items

Everything not met or not built is listed in `signoff/pending`, with its reason. The main ones: the mux core
layout and its extraction, the real-number model and its INL, the sequencer's self-checking bench and its
OpenROAD flow, and the rows that miss at some corner.
