# Real-number model and the sequencer bench

## The model

model/channel_model.sv models the channel as the sequencer sees it. It takes the sequencer's seven outputs and a
gm current (`gm_current_ma`, which is pC/ns), and gives the held differential sample on the output (`out_v`) and
whether a half is selected (`out_held`). It contains no transistor and no filter. Every number in it comes from a
parameter file, so the same model serves the transistor fit at each corner and the test files of known answer.

Each half works on its swing x, the held sample above its pedestal, referred to the output. While a half is
steered and not in reset, its integrator sums the gm current into a charge q. At the rising edge of the half's
hold the track-and-hold takes

    x = g q + k2 q^2 + k3 q^3 + c

where g is the half's small-signal gain at the output and c is the residue that the last reset left. When the
reset opens, the integrator is cleared and c becomes `residue` times the swing just held. If a half is never
reset, its charge keeps adding up from one window to the next, which is what a reset fault does to the circuit
too. The gm current is shared equally if both halves are steered, and is lost while a half is in reset.

The mux puts the half that HALF names on the output through that branch's residual, taken around the pedestal
at which the fit measures it:

    out = pedestal + x (1 + m2 x + m3 x^2)

So the output at zero charge is the pedestal and its slope there is the gain, and m2 and m3 are the mux's
curvature over the swing. This is the composition that benches/model_fit.tcl fits and writes at the head of every
parameter file. For a die with mismatch, half A gets +1/2 of `half_gain_diff_3sigma` on its gain and +1/2 of
`half_offset_diff_3sigma_v` on its pedestal, and half B gets -1/2 of each.

## Parameter file

The file is plain text with one `name value` pair a line, and `#` starts a comment. The model reads it from
`+params=FILE` at time zero and stops the run with `$fatal` (exit code 1) if the file is absent or if a line is
not exactly a name and a decimal number, if a name is unknown or given twice, or if one is missing.

| name | unit | meaning |
|---|---|---|
| gain_a_v_per_pc, gain_b_v_per_pc | V/pC | small-signal gain of each half, charge to held sample at the output |
| pedestal_a_v, pedestal_b_v | V | held sample of each half at zero charge, at the output |
| k2_a, k3_a, k2_b, k3_b | V/pC^2, V/pC^3 | integrator and track-and-hold nonlinearity of each half |
| residue_a, residue_b | fraction | part of a half's previous held sample, pedestal removed, that appears in its next |
| comp_m2_a, comp_m3_a, comp_m2_b, comp_m3_b | 1/V, 1/V^2 | compensation residual of each mux branch with its buffers |
| half_gain_diff_3sigma, half_offset_diff_3sigma_v | fraction, V | half-to-half gain and offset difference at 3 sigma |
| full_scale_charge_pc | pC | charge that takes the output from its pedestal to +1 V, the top of the range |

## Linearity sweep

model/inl_sweep.sv runs the sequencer (rtl/sequencer.sv) with the model. It is the only top module in model/, so

    iverilog -g2012 -o build/model/inl_sweep.vvp model/*.sv rtl/sequencer.sv
    vvp build/model/inl_sweep.vvp +params=FILE

builds and runs it (`make model` builds it too). After release it gives each half four idle periods, one sample
at the mid-scale charge, four more idle periods, and then a rising sweep of 41 charges from 0 to
full_scale_charge_pc, since a photomultiplier pulse only has one sign. The halves
take turns, so each one sees the sweep in order and carries its own residue from the point below. The gm current
is a 10 ns pulse in the middle of each window, and every sample is read 22.5 ns after the rising edge of the
period in which its half is selected.

| figure | meaning |
|---|---|
| inl_pct | largest deviation of the 82 sweep samples from one least-squares line in charge, each half less its own measured pedestal, in % of 2 V |
| midscale_a_v, midscale_b_v | held sample of each half at the mid-scale charge, after idle periods, so with no residue |

The mid-scale charge is half of full_scale_charge_pc unless `+midscale_pc=` gives it. The model bench gives
9.25 pC, half of the nominal channel's full-scale charge, so that its transistor run at that charge can go
beside the charge sweep instead of after the fit. The trim keeps each corner's own half of full scale within
about 3 % of it.

With `+curve` the sweep also prints each of its 82 points as `curve HALF CHARGE DEVIATION`, the charge in pC and
the signed deviation from the common line in % of 2 V, which the datasheet's INL plot draws. The other lines stay
as they are, and the model bench runs without it.

The pedestal that the sweep removes is the half's last idle sample, so a pedestal difference or the die's offset
difference never shows in inl_pct, while a gain difference does. For example, a 2 % gain difference between
otherwise ideal halves leaves 10 mV at each end of the common line, and inl_pct is 0.5.

tests/measure/model.test runs the sweep on the parameter files in tests/model/ and compares the figures with
closed forms where there is one (linear halves, a pedestal and an offset difference, cubics of opposite sign,
which leave 1 % because the common line cancels them, and a 2 % gain difference, which leaves 0.5 %), and
otherwise with the same schedule worked out from the equations in Tcl, with no timing in it (inl_pct to 2e-6 %,
the mid-scale samples to 10 nV). Those cases are the same cubic in both halves (about 0.3 %, from the line
0.9 t - 0.2 through t^3), a square term in half B alone, the mux square residual, the mux cubic residual on branch
B alone and a 1 % residue, and each is also held to a range around its continuous estimate. Files with a missing
name, a garbled value, a unit after the value, an unknown or a repeated name, a file that does not exist and a
run without `+params` must all stop.

## Sequencer bench

The `sequencer` bench of signoff/survey_pulse.toml runs `make -s sequencer-bench`, which is the self-checking
bench (benches/sequencer_bench.sv) and the reset test (benches/sequencer_reset.sv) in Icarus. It has no corners,
because nothing in either run depends on process, supply or temperature.

In the self-checking bench the sequencer drives the model from CLK and RST_N, and the model reads
tests/model/linear.params, so every held sample has a known value. The bench releases RST_N five times, at
different points of the period and with CLK high for 10, 11, 12.5 and 15 ns of its 25 ns, runs 21 to 30 periods
with a charge across the full range in every window, then pulls RST_N low in the middle of a period and stops the
clock for 60 ns. It counts each condition below as one check and prints `failures` and `checks`.

| group | condition |
|---|---|
| phase order | 1 ps after every CLK edge, release and RST_N fall, all seven outputs match the phase table: reset state before the second rising edge after release, then A integrating while B holds and the other way round |
| non-overlap | at the same points, the gm is steered into one half and only one, no half is steered while it holds or (running) while in reset, and the mux selects one half at most |
| steering | the steering only changes on a rising edge or with RST_N low, and each integration window lasts 25 ns whatever the duty cycle |
| reset edge | a reset rises on a CLK falling edge while its half holds, falls on a rising edge, and lasts the low part of the period |
| HALF | HALF equals hold_b at every point and changes at every rising edge while running |
| first period | the first window after release opens on the second rising edge after release, for both halves |
| glitches | no output changes twice at one time |
| held sample | 22.5 ns into every period after release the model holds a sample, and it is the pedestal plus 0.1 V/pC times the charge of that half's last window (the pedestal alone for B in the first period); in reset no half is selected |

The reset test starts with CLK and RST_N unknown, as at power-up, pulls RST_N low and then reads the seven
outputs after every clock edge, with the clock stopped high and low, across release and across eight more resets
at different points of the period. It prints `reset_unknowns`, the number of outputs that are x or z in those
222 readings.

The planted fault tests/faults/reset_rising_edge.patch clocks the flops that open the reset windows on the rising
edge. No half is then reset while running, and the bench reports failures in the phase order, the reset edges and
the held samples.

## Results

These runs were made on 2026-12-22. The logic runs are on commit 4fa9e9c, whose model and benches are those of
7860fbc, and the model bench on main after 5a1e224.

| run | figures |
|---|---|
| `signoff sim signoff/survey_pulse.toml sequencer --corner tt` | failures = 0, checks = 5605, reset_unknowns = 0, so logic_bench, logic_checks and logic_reset are met |
| the same on a copy with tests/faults/reset_rising_edge.patch applied | failures = 410, checks = 5378, so logic_bench is missed |
| `signoff run --only spec,faults` of a scratch configuration in build/ with the three logic rows of the locked limits, this bench and this fault | rows passed, fault caught by spec:logic_bench with 410 failures |
| `tclsh tests/run.tcl` | model.test 16 passed, 0 failed |
| `signoff sim signoff/survey_pulse.toml model --corner tt,slow_cold,fast_hot` on main after 5a1e224, with the fit's composition | inl_pct 0.452 / 0.458 / 1.702, midscale_diff_pct 0.108 / 0.270 / 0.064, 2325 CPU seconds for the three corners |

A `signoff run signoff/survey_pulse.toml --only faults` first starts a clean run of every row of the
configuration, so it was stopped after 8 minutes and has no result here.
