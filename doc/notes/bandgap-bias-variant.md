# Bandgap reference and PTAT tails: the variant kept as a patch

## Seen
VREF was 200 uA into 9.5 kohm of rppd, so it followed the sheet (1.911, 2.061 and 1.760 V at tt, slow_cold and
fast_hot), and the gm's fixed tail made the gain move +7.1 % and -8.5 % from 27 C to -40 and 105 C at one trim
code (cases E4 and E16 of the design review). The variant in bandgap-bias-variant.patch beside this note answers
both. It was built and run on 2026-12-23. Its bias cell is now on main, with two outputs fewer (IP_MUX and
IZ_GM) and one more (IB_PED, a flat copy of IBIAS for the gm's pedestal); the gm takes its PTAT IB_GM (note on the
VREF bandgap, note on the gain with the die's trim code held). The rest of the variant (the gm's follower sense,
cascoded returns and split pedestal, the mux's PTAT tails and split fold sources, the buffer's wider range and the
stability benches on the bias cell) stays in the patch and is not merged, because three whole-channel figures
that main meets are lost with it (below). The patch was made against main before the bias cell landed, so its
hunks for cells/bias.sch no longer apply.

## The variant
- Bias cell: a PTAT loop on pnpMPA diodes (Q1 one unit, Q2 eight units with R1) and a CTAT loop (V_EB over R3),
  each with a pmos-input ota and a lead-compensated loop near 15 MHz, summed into R4 = 9.5 kohm with 0.5 pF:
  VREF = R4 (6.9 I_P + 13.2 I_C). The gm and mux tails take PTAT copies (IB_GM, IP_MUX), the gm's pedestal a
  zero-temperature-coefficient copy of VREF's branch (IZ_GM). The other blocks keep their IBIAS copies.
- Gm: common-mode sense through nmos followers against a matched follower on VREF, cascoded return sources of
  16/1 um units, the pedestal split between OUTP and OUTN, and reference diodes of eight units at eight times IB
  so that the gate lines come up within 180 ns.
- Mux: tails and compensation current from IP, each fold source split into a VREF part (0.55 mA) and a PTAT half
  tail, and a small catch on each load.
- Buffer: the mirror M11/M12 at 24/0.5 um and the cascodes M9/M10 at 48 um with eight fingers.
- Benches: a bias bench (row vref), bias_noise, gm_startup, stab_integrator and stab_track_hold on the bias cell,
  the mux benches on the bias cell, the noise deck's operating point from the end of a supply ramp, and the
  stress deck at xtrtol 2.

## Figures
Every figure is from `signoff sim signoff/survey_pulse.toml BENCH --corner CORNER` on the variant, 2026-12-23,
schematic of every block with the extracted mux core. Where a run was made before the gm's eight-unit reference
diodes went in, the row says so.

| bench | tt | slow_cold | fast_hot | main |
|---|---|---|---|---|
| bias: VREF | 1.9079 V | 1.8996 V | 1.9095 V | 1.911 / 2.061 / 1.760 V |
| bias: every output within 0.05 % after the ramp starts | 135 ns | 175 ns | 153 ns | |
| bias: VREF at 3 sigma over 30 mismatch samples | 58 mV | 60 mV | | |
| gm_balance: cm_error / differential output resistance | 22.9 mV / 31.5 Mohm | 64.6 mV / 22.5 Mohm | -51.1 mV / -736 Mohm | about 55 kohm |
| stab_integrator dm / cm | 74.3 / 60.9 deg | 69.8 / 64.2 deg | 68.5 / 58.0 deg | |
| stab_buffer | 68.2 deg | 65.3 deg | 65.0 deg | 67.5 / 64.0 / 64.5 deg |
| crosstalk A / B | 0.0092 / 0.0111 % FS | 0.0112 / 0.0136 % FS | 0.0084 / 0.0100 % FS | |
| function: gain error, worst half (before the eight-unit diodes) | 2.87 % | 2.22 % | 2.59 % | 2.61 / 5.90 / 1.25 % |
| gain_temp: worst error at -40 and 105 C, code from 27 C (before the eight-unit diodes) | 4.24 % | 6.58 % | 2.59 % | 9.68 % at tt |
| offset_transfer, gm change alone on the old bias | 0.994 | 0.760 | | 1.369 at tt |
| linearity: line_dev A / B | 0.101 / 0.084 % FS | 0.365 / 0.125 % FS, then a stop (below) | 0.082 / 0.048 % FS | |
| model: inl | 0.400 % FS | 0.832 % FS | 0.223 % FS | 0.452 / 0.458 / 1.702 % FS |
| model: model_agreement | 0.147 % FS | 0.381 % FS | 0.153 % FS | |
| stress: vce_max / startup | 1.320 V / 0.2125 us | 1.313 V / 0.3125 us (before the diodes) | a stop at -40 C (below) / 0.2125 us | |
| noise estimate | 1.505 mV rms | | | 1.433 mV rms |

The trim search at slow_cold picks code 0, the end of the bank, because with a PTAT tail r_e follows the sheet
like R_E and the gain now moves as 1/R over process. The gain's temperature coefficient at tt is about
-250 ppm/K (0.1042, 0.1027 and 0.1005 V/pC at -40, 27 and 105 C), against about -1100 ppm/K on main.

## What is lost, and why it is not merged
- inl at slow_cold is 0.832 % FS against 0.5 % (0.458 % on main). Half A's fit is poor there (k2 0.0012 against
  -0.00017 for half B, 0.42 mV rms off the fit against 0.16 mV), while the function bench at slow_cold settles
  by 205 ns. The cause was not found. With method=trap instead of gear the model bench at slow_cold gives 0.836 % FS and
  0.351 % FS of agreement, so the loss does not come from the integration method.
- The linearity run at slow_cold stopped at 1.91 us with "timestep too small" on the track-and-hold A ota's input
  npn. Before the gm's eight-unit diodes it ran through and missed line_dev_a (0.365 % FS), because half A's first
  sample came 10 mV low while the gm's gate lines were still slewing. With method=trap instead of gear the same run goes
  through and meets both rows: line_dev_a 0.168 % FS, line_dev_b 0.152 % FS, gain 0.1004 V/pC for both halves.
- The stress run at fast_hot, -40 C, 3.6 V stops with "timestep too small" on an ota input npn: at 831 ns on
  integrator A's at xtrtol 3 (just as reset A opens after the twice full-scale pulses), at 815 ns on track-and-hold
  A's at xtrtol 2. The same deck with method=trap at xtrtol 3 ran through, worst Vce 1.317 V (a copy of the
  run's deck, not kept). method=trap on the whole configuration was tried only on the linearity and model
  benches at slow_cold (`signoff sim` with `options = "method=trap rshunt=1e12"` in a copy of the configuration,
  2026-12-23).
- The noise bench found no operating point from zero volts with the new bias cell; from the end of a supply ramp
  it works at tt.
- power_order at tt still gives 1.650 V, as on main.
- The stress run's stop is not the variant's alone: with only the variant's two extra bias outputs on main, left
  floating, the stress run at slow_cold, -40 C stopped at the same reset edge (note on the floating bias outputs).

## Next
Find why half A's fit degrades at slow_cold, and why the ota input npns stop the solver at the overload's reset
edge, before the variant is merged. The runs that are still missing are listed in the table above.
