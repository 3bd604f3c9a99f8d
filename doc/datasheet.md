# survey-pulse datasheet

survey-pulse is a fully differential, interleaved gated integrator for photomultiplier readout on IHP SG13G2.
It takes the photomultiplier current across a 50 ohm termination and delivers one held differential sample every
25 ns at +-1 V full scale, into an ADC driver of 5 pF per side. The nominal gain is 0.1 V/pC of the charge
integrated in the sample's own period (85 % of a photomultiplier pulse, so about 0.085 V/pC of the whole pulse).

## How it works

A degenerated npn pair (16 instances a side, R_E about 200 ohm, 1 mA tail at 27 C) turns the input voltage into a
differential current of v / (R_E + r_e). The tail is a copy of the bandgap's PTAT current over rppd, so r_e keeps
its ratio to R_E over temperature and the gain holds at one trim code from -40 to 105 C. Its collectors sit under
hv nmos cascodes near 1.5 V. The bias current is returned by pmos sources that are unit copies of one reference
(the tail is 50 units of the same reference diode), so the return tracks the tail over process, supply and
temperature, and a smaller part of it is under a common-mode loop of its own. A 65 uA differential current (at
27 C), the bandgap's voltage over rppd, sets the pedestal: flat in temperature and scaled as 1/R like the gm, so
that a sample at zero charge sits near -0.85 V at the trimmed gain on every die.

VREF, the common mode of every virtual ground and held sample, comes from a bandgap: a PTAT loop (V_T ln 8 over
rppd) and a CTAT loop (V_EB over rppd) on pnpMPA diodes, summed into rppd. It sits at 1.90 to 1.91 V at every
corner and at both ends of the supply and temperature ranges, so no headroom budget moves with the resistor sheet.

The current goes into integrator A in one period and into integrator B in the next. The steering is
make-before-break, so the gm collectors are never left open. Each integrator is a folded-cascode ota with an
npn input pair, whose collectors are held by hv nmos cascodes with their gate a fixed step above the tail, so the
input npn Vce stays near 0.6 V whatever the input common mode does. Its output stage is push-pull (class AB) with
Miller compensation. C_F is about 4 pF of MIM per side with a 3-bit trim bank (0.76 + 0.065 x code of nominal).
The code is set once per die at 27 C, AVDD 3.3 V and DVDD 1.2 V. A pulse of 8.5 pC in its own period goes into
half A at code 3, the ratio of C_F gives the code nearest to 0.1 V/pC, the gain is read again at that code, and the
code that the second reading gives is kept over the whole temperature and supply range.
The reset takes two steps: a transmission gate across each C_F empties it locally for the first 3 to 5 ns, then
the ota stays in unity gain with the output plates of C_F joined, which stores its offset and sets the common mode
of the virtual ground again in every cycle.

At the end of its period each integrator is sampled by a bottom-plate flip-around track-and-hold with 1 pF per
side, whose ota is auto-zeroed while tracking. At the flip one input npn of that ota takes the whole tail, so a
pmos diode from AVDD on each fold node keeps it out of saturation, which would take charge from the floating bottom
plate. The held half is picked by a gain-of-two npn multiplexer (96 unit
npn13G2 a side, R_E of four 6 um wide rppd segments), folded onto pmos cascodes whose gate bias starts with the
supply, and linearised by parallel compensation ("The mixed analog/digital shaper of the LHCb preshower", section
II): a small pmos pair beside each npn pair lowers the emitter load of the opposite branch as the signal grows,
which cancels the pair's Vbe compression without spending a Vbe of headroom. Each pair has its own setting. Two
always-off dummy pairs with crossed collectors cancel the feedthrough of the deselected pair. The mux core is
drawn (see the layout plot below) and every whole-channel figure is simulated with its extracted netlist. The mux
output common mode is about 1.25 V at tt and moves with the corner. A class-AB buffer on each side drives the 5 pF
load.

A SystemVerilog sequencer, clocked on both edges of CLK, makes the steer, reset and hold phases; the phase
drivers lift them to AVDD, add the fine order of the track-and-hold switches (bottom plate, input, flip) and the
clear pulse, and hold the reset state from AVDD alone while DVDD is absent.

## Timing

| event, for half A | time |
|---|---|
| A integrates (P0) | one CLK period, rising edge to rising edge |
| track-and-hold A holds, mux selects A | the next period (P1) |
| integrator A in reset | the second half of P1 (CLK low) |
| held sample valid | 22.5 ns after the CLK rising edge that opens P1 |
| RST_N released | half A integrates in the second CLK period after release; no held sample may be read before the channel has settled (below) |
| settled after the supply | 0.238 to 0.263 us after the supplies reach 95 %, with a 200 ns supply ramp and RST_N released 110 ns after 95 %: from then on the idle held samples are within 0.2 % FS of their settled values (stress bench) |

The start-up figure holds for the stress bench's conditions only. With a 10 ns supply ramp at fast_hot or at
slow_cold and RST_N released 100 ns after the supplies reach 95 %, held samples after the first are still more
than 0.2 % FS from their settled values 0.2 us after the supply.

## Electrical figures

The figures below come from the transistors: the drawn and extracted mux core, and the schematic of every other
block with the kit's models and estimated wire loads. Each comes from the `.ci/run` on a clean clone of ef0f7b0
(2026-12-26) that the README's results table names, and the bench is named beside each figure. The function bench runs at the code that the die is given at
27 C and 3.3 V, and the linearity and residue benches at the code that their search picks at the corner itself.
The model's figures are in their own table below.

| figure | tt | slow_cold | fast_hot | limit | source |
|---|---|---|---|---|---|
| gain error at mid-scale against 0.1 V/pC of the charge in the sample's own period, worst half, at the die's code | 0.50 % | 5.12 % | 1.36 % | 10 % | function bench |
| the same, worst of 3.0 / 3.6 V and -40 / 105 C with the die's code held | 5.10 % | 5.64 % | 5.29 % | 10 % | function bench, row function_supply_temperature |
| trim code of the die, set at 27 C and 3.3 V and held | 3 | 0 | 6 | | trim search of the function bench |
| trim code searched at the corner itself | 3 | 1 | 6 | | trim search of the linearity, residue and model benches |
| gain of the charge in the sample's own period, half A / half B (five charges, at the code searched at the corner itself) | 0.0994 / 0.0995 V/pC | 0.0973 / 0.0973 V/pC | 0.0987 / 0.0987 V/pC | 0.09 to 0.11 | linearity bench |
| largest deviation from the line, A / B | 0.056 / 0.069 % FS | 0.081 / 0.076 % FS | 0.126 / 0.104 % FS | 0.3 % FS | linearity bench |
| the same from 1 pC, each charge after three different ones, at the die's code, A / B | 0.044 / 0.040 % FS | 0.129 / 0.040 % FS | 0.081 / 0.059 % FS | 0.3 % FS | linearity_history bench: slow_cold at 50 ps, make line-dev-history on ef0f7b0 (doc/line_dev_history.md), within 0.001 % FS at 25 ps; tt and fast_hot at 25 ps, signoff sim on 2026-12-26 with the same circuit |
| pedestal (zero charge), A / B | -0.845 / -0.845 V | -0.816 / -0.816 V | -0.845 / -0.846 V | | linearity bench, fitted line at zero charge |
| reset residue, A / B | 0.177 / 0.178 % FS | 0.583 / 0.593 % FS | 0.022 / 0.026 % FS | 0.2 % FS | residue bench; missed at slow_cold |
| crosstalk from the deselected input, A / B | 0.0090 / 0.0109 % FS | 0.0112 / 0.0136 % FS | 0.0080 / 0.0097 % FS | 0.1 % FS | crosstalk bench, extracted core |
| offset difference of the halves, mean less and plus 3 sigma | -32.6 / +28.8 mV (30 samples) | -21.7 / +19.9 mV (30 samples) | | 15 mV | offset bench, mismatch samples; missed |
| lower pedestal above -1 V, least of the samples | 50.8 mV (30 samples) | 214.3 mV (30 samples) | | 0 mV | offset bench, mismatch samples |
| supply current from AVDD | 14.11 mA | 12.47 mA | 15.69 mA | 15 mA at tt | function bench |
| peak npn13G2 Vce (3.6 V, -40 C / 105 C) | 1.429 / 1.264 V | 1.426 / 1.261 V | 1.436 / 1.256 V | 1.5 V | stress bench with its 1 Gohm shunt, -40 C / 105 C |
| peak npn13G2 Vce, AVDD first with DVDD late (3.6 V, -40 C / 105 C) | 1.476 / 1.434 V | 1.429 / 1.484 V | 1.475 / 1.498 V | 1.5 V | power_order bench; the peak is on track-and-hold A's ota input npn, 2 mV under the limit at fast_hot 105 C |
| start-up from the supply at 95 % | 0.238 us | 0.238 us | 0.263 us | 1 us | stress bench |
| phase margin, integrator DM / CM | 70.7 / 61.1 deg | 70.8 / 64.4 deg | 63.0 / 58.3 deg | 60 / 45 deg | stab_integrator, loops broken at the ota and at the gm |
| phase margin, track-and-hold DM / CM | 73.2 / 61.2 deg | 71.0 / 64.7 deg | 67.8 / 58.9 deg | 60 / 45 deg | stab_track_hold, loop broken at the ota |
| phase margin, buffer into 5 pF | 68.2 deg | 65.3 deg | 65.0 deg | 60 deg | stab_buffer |
| output noise, estimate | 1.458 mV rms | 1.375 mV rms | 1.528 mV rms | 0.7 mV (stretch) | .noise of gm, mux and buffers plus kT/C, an estimate, with ideal VREF and bias currents |

## Model figures

The real-number model (model/) takes its parameters from the model bench, which simulates the whole channel's
charge sweep, the mux with its buffers and ten fixed-seed mux mismatch decks at each corner and fits them
(the model bench of the `.ci/run` named above). Its INL is that of a die whose halves sit 3 sigma apart in gain and offset.

| figure | tt | slow_cold | fast_hot | limit | source |
|---|---|---|---|---|---|
| INL of the interleaved channel, 0 to +1 V | 0.335 % FS | 0.379 % FS | 0.339 % FS | 0.5 % FS | model |
| model against transistors, mid-scale held sample | 0.085 % FS | 0.241 % FS | 0.066 % FS | 0.5 % FS | model and schematic with extracted core |
| half-to-half gain difference, 3 sigma (mux, ten samples) | 0.45 % | 0.46 % | 0.43 % | | mux mismatch decks |
| half-to-half offset difference, 3 sigma (mux, ten samples) | 5.4 mV | 4.9 mV | 6.0 mV | | mux mismatch decks |
| charge for +1 V (full scale) | 18.6 pC | 18.7 pC | 18.7 pC | | model fit |

## Logic figures

| figure | value | limit | source |
|---|---|---|---|
| sequencer bench failures / checks | 0 / 5605 | 0 / at least 200 | self-checking bench in Icarus |
| outputs unknown after reset | 0 | 0 | reset test in Icarus |
| routing violations | 0 | 0 | stock OpenROAD flow |
| setup slack, slow / fast corner, 5 % derate | 4.504 / 4.798 ns | at least 0 | OpenSTA on the routed sequencer |
| hold slack, slow / fast corner, 5 % derate | 0.805 / 0.308 ns | at least 0 | OpenSTA on the routed sequencer |

The logic figures are from `signoff sim signoff/survey_pulse.toml sequencer flow --corner tt` on the merge of
the model and flow work, 2026-12-22.

## Plots

`make plots` draws every plot below from its own run at tt, with the schematic of every block and the extracted
mux core, and writes the run's command, date and commit into the footer of the transfer, INL and residue plots.
The plots here are from `make plots` on commit c1b017b on 2026-12-26, with only the list of open items changed in
the tree (the footers say c1b017b-dirty), but the layout of the mux core, which is unchanged since `make plots` on
commit 6161379 on 2026-12-22, and the compensation sweep, which came out the same as on commit 80b27e8.

![held output of each half against the charge it integrated (its own pulse and the fitted 0.148 of the pulse before it), model bench, signoff sim signoff/survey_pulse.toml model --corner tt, 2026-12-26, commit c1b017b](held_transfer.png)

![INL of the interleaved model at tt with its halves 3 sigma apart, the deviation of each point from the common line, inl_sweep +curve on the parameters of the model bench run above](model_inl.png)

![held samples after a 17 pC pulse confined to its period, less the idle pedestal of their half, plot_residue bench, signoff sim signoff/survey_pulse.toml plot_residue --corner tt, 2026-12-26, commit c1b017b](residue_after_full_scale.png)

The reset residue shows in the half's own next sample (0.19 % FS in both halves in this plot, against its idle
pedestal). The other half's sample in the period right after the pulse sits 0.15 to 0.17 % FS below its pedestal,
and from the third period on every sample is within 0.02 % FS of its pedestal.

![held samples on a pulse train, demo bench, signoff sim signoff/survey_pulse.toml demo --corner tt, 2026-12-26, commit c1b017b (the spikes between samples are the steps at each change of half)](demo_samples.png)

![error of mux and buffers against input for four compensation settings of each pair, tt, make comp-sweep, 2026-12-25, commit 80b27e8](mux_compensation.png)

![layout of the mux core with npn arrays in common centroid, interleaved dummy rows, R_E segments and compensation, make layout-plot, 2026-12-22, commit 6161379](mux_core_layout.png)

## Open items

Everything not met or not built is listed in `signoff/pending`, with its reason. The main ones: the offset
difference of the halves, the reset residue at slow_cold and the model's stretch INL. The Vce peak when DVDD
arrives late meets its limit by only 2 mV at fast_hot 105 C.
