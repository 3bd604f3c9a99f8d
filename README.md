# survey-pulse

survey-pulse is an analog IP block on IHP SG13G2 for photomultiplier and scintillator readout in radiation-gauging
and X-ray inspection chips. It is a fully differential, interleaved gated integrator: a degenerated npn
transconductor turns the pulse on the 50 ohm termination into a current, which two switched integrators take in
turn, one 25 ns period each. Each integrator is sampled by a bottom-plate track-and-hold at the end of its period
and reset while its sample is held. A gain-of-two multiplexer picks the held half and a class-AB buffer drives the
ADC driver, so the output carries one held sample every 25 ns at +-1 V full scale. The nominal gain is 0.1 V/pC
of the charge integrated in the sample's own period (85 % of a photomultiplier pulse, so about 0.085 V/pC of the
whole pulse).

```
           +------+  steer A  +--------------+   +--------------+
INP,INN -->|  gm  |---------->| integrator A |-->| track_hold A |---+
 50 ohm    +------+  steer B  +--------------+   +--------------+   |  +-----+  +--------+
              |     +-------->| integrator B |-->| track_hold B |---+->| mux |->| buffer |--> OUTP,OUTN
              +-----+         +--------------+   +--------------+      +-----+  +--------+    5 pF each
CLK, RST_N --> sequencer (SystemVerilog, DVDD) --> phase_driver (AVDD) --> every switch and select
IBIAS --> bias --> every block
```

The multiplexer's degenerated npn pairs are linearised in parallel, as in "The mixed analog/digital shaper of the
LHCb preshower" (section II, Design considerations): the gain that a pair loses to Vbe variation at large signal is
given back by lowering the emitter load of the opposite branch, so no Vbe of headroom is spent on collector diodes.

## Results

The table gives every row of the specification with its figures from one run: `.ci/run` on a clean clone of
ef0f7b0 with an empty HOME, started on 2026-12-26 at 18:55 UTC on this machine's 8 cores, with a `make
line-dev-history` run on one core beside it. It took 5349 s of wall time and 543 CPU minutes (user time) and
exited 2 with the channel's configuration at SIGNOFF FAIL, whose only failed items were four rows of
`signoff/pending` under which nothing failed any more (inl, inl_slow_cold, vce_max_power_order and the
compensation_branch fault), all met since the track-and-hold's fold clamp. Those rows are gone from the list; the
whole run was not repeated with the shorter list. Every other failed item (residue_a, residue_b,
residue_a_slow_cold, offset_diff) stands in `signoff/pending` with its reason. The spec group took 4396 s and the
faults 893 s; the mux core's configuration ended SIGNOFF PASS (DRC, LVS, its extracted row and its layout fault).
Every figure comes from the run's `build/signoff/survey_pulse/spec/values.csv`, and gm_match from that of the mux
core's configuration. Every whole-channel figure is simulated with the extracted mux core and the schematic of
every other block with estimated wire loads, and the model rows come from the real-number model that the model
bench fits at each corner. CI reruns all of it with `signoff run`, whose output is the record of each landing.

Gains count the charge integrated in the sample's own period (85 % of a photomultiplier pulse). The function
rows run at the code that the die is given at 27 C and 3.3 V (codes 3, 0 and 6 at tt, slow_cold and fast_hot),
and the linearity, residue and model rows at the code that their trim search picks at the corner itself (3, 1
and 6).

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| function_typical (gain error against 0.1 V/pC of the charge in the sample's own period, worst half, at the code the die is given at 27 C and 3.3 V) | at most 10 % | 0.50 % | | | met (tt only) |
| function (the same, at each corner) | at most 10 % | 0.50 % | 5.12 % | 1.36 % | met |
| supply_current | at most 15 mA | 14.11 mA | | | met (tt only) |
| gain_a / gain_b (charge in the sample's own period, at the code searched at each corner itself) | 0.09 to 0.11 V/pC | 0.0994 / 0.0995 | 0.0973 / 0.0973 | 0.0987 / 0.0987 | met |
| line_dev_a / line_dev_b | at most 0.3 % FS | 0.056 / 0.069 % | 0.081 / 0.076 % | 0.126 / 0.104 % | met |
| residue_a / residue_b | at most 0.2 % FS | 0.177 / 0.178 % | 0.583 / 0.593 % | 0.022 / 0.026 % | missed at slow_cold, open |
| crosstalk_a / crosstalk_b | at most 0.1 % FS | 0.0090 / 0.0109 % | 0.0112 / 0.0136 % | 0.0080 / 0.0097 % | met |
| offset_diff (mean less and plus 3 sigma, 30 samples) | at most 15 mV | -32.6 / +28.8 mV | -21.7 / +19.9 mV | | missed, open |
| vce_max (3.6 V, -40 and 105 C; stress deck with its shunt, see below) | at most 1.5 V | 1.429 / 1.264 V | 1.426 / 1.261 V | 1.436 / 1.256 V | met |
| startup | at most 1.0 us | 0.238 us | 0.238 us | 0.263 us | met |
| stab_integrator_dm / _cm | at least 60 / 45 deg | 70.7 / 61.1 | 70.8 / 64.4 | 63.0 / 58.3 | met |
| stab_track_hold_dm / _cm | at least 60 / 45 deg | 73.2 / 61.2 | 71.0 / 64.7 | 67.8 / 58.9 | met |
| stab_buffer | at least 60 deg | 68.2 | 65.3 | 65.0 | met |
| noise (stretch, estimate from .noise and kT/C; ideal VREF and bias currents) | at most 0.7 mV rms | 1.458 mV | 1.375 mV | 1.528 mV | missed, gates nothing |
| inl (model, halves 3 sigma apart) | at most 0.5 % FS | 0.335 % | 0.379 % | 0.339 % | met |
| inl_stretch (model) | at most 0.2 % FS | 0.335 % | 0.379 % | 0.339 % | missed, gates nothing |
| model_agreement (model against transistors, mid-scale held sample) | at most 0.5 % FS | 0.085 % | 0.241 % | 0.066 % | met |
| logic_bench, logic_checks, logic_reset (Icarus, no corner) | 0 / at least 200 / 0 | 0 / 5605 / 0 | | | met |
| flow_route, flow_setup_slow / _fast, flow_hold_slow / _fast (OpenROAD, its own corners) | 0 / at least 0 ns | 0, 4.504 / 4.798 ns, 0.805 / 0.308 ns | | | met |

The project's own rows:

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| pedestal_range (lower pedestal above -1 V, every mismatch sample) | at least 0 mV | 50.8 mV | 214.3 mV | | met |
| gm_balance (gm common mode at which its return balances) | -150 to 150 mV | -17.0 mV | -61.4 mV | 26.3 mV | met |
| vce_max_power_order (3.6 V, -40 and 105 C) | at most 1.5 V | 1.476 / 1.434 V | 1.429 / 1.484 V | 1.475 / 1.498 V | met, by 2 mV at fast_hot 105 C |
| gm_match (drawn mux core, pair A against pair B) | at most 0.5 % | about 1e-5 % | about 1e-5 % | about 1e-5 % | met |
| function_supply_temperature (function at 3.0 / 3.6 V and -40 / 105 C, die's code held; worst crossing) | at most 10 % | 5.10 % (105 C, 3.0 V) | 5.64 % (-40 C, 3.6 V) | 5.29 % (-40 C, 3.0 V) | met |
| vref (bias cell, 3.0 / 3.6 V and -40 / 105 C; range over the crossings) | 1.843 to 1.957 V | 1.9034 to 1.9076 V | 1.8996 to 1.9061 V | 1.9060 to 1.9096 V | met |
| inl_slow_cold (the inl row at slow_cold, lost with the gain mend) | at most 0.5 % FS | | 0.379 % | | met |
| residue_a_slow_cold (lost with the gain mend) | at most 0.2 % FS | | 0.583 % | | missed, open |
| residue_b_fast_hot (lost with the gain mend) | at most 0.2 % FS | | | 0.026 % | met |

Whole-channel runs stop now and then with "timestep too small" on an npn whose current nears zero, at every
integration setting tried, and which run stops hangs on the exact sequence of time steps (the note on
whole-channel runs that stop with "timestep too small"). The power_order deck runs gear at xtrtol 3. Every other
whole-channel deck runs trapezoidal integration at xtrtol 5 with 1 Gohm from every node to ground, which takes
about 40 % of the CPU off and moved held samples by up to 0.85 mV; the stress deck's trapezoidal integration is
damped (xmu=0.45). A command bench's deck that stops there runs again with damped trapezoidal integration, then
with gear at xtrtol 3, and says so in its output; the offset and stress benches are commands for that reason. The
power_order bench meets its row by 2 mV at fast_hot 105 C, on track-and-hold A's ota input npn. ngspice can drop the co-simulated sequencer's first reset outputs, reported
at time zero, and reset A then opens as soon as DVDD comes up, with RST_N still low (the note on integrator A
leaving reset while DVDD ramps). A reset glitch in the logic deck met the row in all six runs but sent a stress
run into "timestep too small", so it was taken out again. The stability figures at fast_hot, where the first channel had no operating point, come
from operating points started from a supply-ramped transient. The block benches also ran at the crossings of the
specification's ranges (doc/crossings.md): every block met its limits there.

The linearity_history bench puts 1 to 17 pC into each half with every charge after three different ones, at the
die's code. Its rows line_dev_history_a and _b (slow_cold, code 0) take about an hour of one core, more than CI can
take beside the other benches, so they stand in signoff/history/line_dev_history.toml and run with `make
line-dev-history`, which keeps signoff's table of the run in doc/line_dev_history.md. The run on ef0f7b0 gave
half A 0.129 % FS and half B 0.040 % FS against 0.3 % FS, both met, at a 50 ps step; at 25 ps both moved by less
than 0.001 % FS, and tt and fast_hot gave 0.044 / 0.040 and 0.081 / 0.059 % FS (note on linearity with history).
Before the track-and-hold's fold clamp, half A missed with 0.379 % FS and the figure grew with each halving of the
step.

The planted fault `uncrossed_dummy` wires the collectors of the pair A dummies uncrossed in the schematic and in the
layout script alike; a `signoff sim` of the crosstalk bench on a patched copy gave crosstalk_b = 17.9 % FS at tt.
The layout fault `narrow_re` draws one R_E segment 5.4 um wide instead of 6 um, and LVS catches it (24 um against
23.4 um); a scratch run without LVS moved gm_match to 1.25 %. CI repeats both as `[[fault]]` entries. Two more faults
come with the model and the logic. `reset_rising_edge` clocks the flops that open the reset windows on the rising
edge, and the sequencer bench catches it (410 failures on a patched copy). `compensation_branch` wires pair A's
compensation to the wrong branch; in the run named above it moved inl to 4.12, 4.49 and 3.69 % FS at tt,
slow_cold and fast_hot, and with inl met at every corner without it, signoff counts it as caught.

Whole-channel runs start from a supply ramp, because ngspice finds no operating point for the whole channel.
Most of a run's CPU goes into evaluating the device models. The offset deck without mismatch at tt (380 ns, 15.2
periods) spent 104 s in the transient, of which 81.6 s loading the matrix, 11.2 s factoring and 3.0 s solving,
over 4665 time points with 1125 rejected (ngspice's `rusage` on the signoff run's deck at xtrtol 4, 2026-12-22).
The channel holds 659 PSP transistors, 520 npn13G2 and 89 rppd resistors after flattening, and a short deck of
200 of each gave 4.0, 2.6 and 0.8 us per device and Newton iteration, so about two thirds of the load time is the
PSP switches and one third the npn13G2. The drawn core costs little: the same deck with the mux core's schematic
took 118 s against 122 s with the extracted core. At slow_cold, with xtrtol 3, a simulated 25 ns period costs
8.3 CPU seconds (one offset sample, 380 ns in 126 s of analysis, with `rusage` on a lightly loaded machine), and a
linearity run of 105 periods with its trim search took 31 CPU minutes at slow_cold and 30 at fast_hot on a loaded
machine. The function bench runs its three corners and twelve crossings with the die's code from 27 C. A trim
search is made once for each kind (the die's, or a corner's own), process and circuit: the first run keeps its code
under build/trim_codes, named by the digest of the search's deck, netlist, header (at 27 C and 3.3 V for a die)
and sequencer, and each later run of the same search takes the code and the search's logs from there. In a CI run
about 10 of the 34 trim runs of 380 ns are left (runs that start together still search side by side). In the
`.ci/run` named above (3750 s of wall time, 401 CPU minutes, 2843 s in the channel's spec group and 853 s in its
faults, against the 7200 s that CI allows, the ceiling of 60 minutes and the aim of 200 CPU minutes;
signoff/pending, ci_time) an offset sample took 73 to 108 s from start to end, a linearity run 1521 to 1588 s, a
stress run 330 to 694 s and a model run 407 to 593 s, on this session's machine. The machine of the session before
ran the same kind of deck about twice as slowly: there an offset sample at tt took 157 s at trapezoidal
integration and 233 s at gear, xtrtol 3, on an idle machine, and 307 s with six other runs beside it (ngspice's
`rusage`, 2026-12-25), and the local .ci/run there of 2026-12-25 from 10:05 UTC (on a tree that did not land, whose work is in fdab959),
with the stress deck at gear and the offset deck run by signoff itself, took 7193 s.

`signoff run signoff/mux_core.toml --release` ended SIGNOFF PASS in 46 s on 2026-12-22 (main after 679e023):
the drawn core passes DRC, LVS, its extracted row and its layout fault with nothing open. The channel's release
run, `signoff run signoff/survey_pulse.toml --release`, was not made. A release allows nothing open, and
signoff/pending still holds rows that are open work rather than rows that three recorded attempts show out of
reach, so that run would fail on them.

## Using it

Two commands do all the work on a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make demo` | builds the netlists, the drawn mux core and the sequencer, runs the whole channel at the typical corner on a pulse train, prints the held samples and writes `build/demo_samples.png` |
| `make test` | builds everything from source, runs the measurement-code tests, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs what the checks use and calls `make test`. `make plots` regenerates every committed plot of
doc/, each from its own run at tt and two runs at a time: the demo samples, the held-sample transfer curve and the
model's INL curve from the model bench, the samples after a full-scale pulse from the plot_residue bench, the
compensation sweep and the layout of the mux core. It took about 9 minutes of wall time on 2026-12-26 (commit
c1b017b, this session's machine), and needs gnuplot. Two command benches of the configuration have no row that gates: `signoff sim signoff/survey_pulse.toml gain_temp`
gives each half's gain at -40 and 105 C with the trim code that the search picks at 27 C and the corner's own
supply (9.68 % worst error at tt, signoff sim on 7e2309d, 2026-12-23, before the bandgap and the PTAT tail;
not run since), and offset_transfer gives the share of 5 mV in series with half A's ota
that reaches the halves' difference (a stretch row at tt and slow_cold; 1.369 and 1.743 in the local .ci/run on
dcfba99, 2026-12-23). The bandgap
reference and the gm's PTAT tail are built (note on the VREF bandgap); the rest of that variant (the gm's follower
sense, the mux's PTAT tails, the wider-range buffer) is kept as a patch beside the note on the bandgap bias
variant, with the reasons it is not merged. `make line-dev-history` runs the linearity_history rows,
which CI cannot take (above). Other targets run
the design benches outside CI: `make mux-headroom`, `make mux-startup`, `make mux-offset`, `make comp-sweep` and
`make crossings`. `make demo` simulates 530 ns (about 21 periods) and took 258 CPU seconds, about four and a half
minutes, on 2026-12-22 with the decks at xtrtol 3 (the plot step failed in that run only because gnuplot was not
yet installed on the machine).

The project needs these tools, which are on the machine and are not installed by the project: ngspice 45 with
d_cosim and Icarus Verilog (`ivlng`), xschem, Icarus Verilog, OpenROAD with its flow scripts in `$FLOW_HOME`, Magic, KLayout with its Python module (`$PYTHON_EXE`,
else `python3`), Tcl 8.6, GNU make, the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` (PDK_ROOT defaults to /opt/pdk in
CI), and `signoff`, the sign-off command. `.ci/run` installs gnuplot (for the plots) and patch (for the planted
faults) from Debian when they are missing. `signoff` judges every figure against the locked limits and ends with
one verdict line; only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the
list of open items, `signoff/pending`, which CI prints.

## Using it in a chip

The channel is the subcircuit `survey_pulse` in spice/survey_pulse.sp, with this pin order:

```
.subckt survey_pulse AVDD DVDD VSS INP INN IBIAS CLK RST_N GAIN_TRIM0 GAIN_TRIM1 GAIN_TRIM2 OUTP OUTN HALF
```

A simulation of the channel includes spice/survey_pulse.sp, integrator.sp, track_hold.sp, mux.sp and logic.sp,
the leaf netlists that `make netlists` writes into build/xschem/ (bias, gm, ota, tgate, mux_core, buffer,
phase_driver, level_shifter), the extracted mux core that `make layout` and `signoff extract` give, the kit's
sg13g2_buf_2 standard cell and the kit's models. The sequencer runs in ngspice through d_cosim: `make rtl`
compiles rtl/sequencer.sv and its wrapper with Icarus into build/rtl/sequencer.vvp, which spice/logic.sp loads.
benches/lib/channel.sp is a complete example of the bench around the IP: supplies, 20 uA into IBIAS, the clock
and reset through 50 ohm, the static trim, the 50 ohm termination and the 5 pF loads.

While DVDD is absent the phase drivers hold the reset state from AVDD
alone: both integrators in reset, the gm steered into A, both track-and-holds tracking and no half selected.
RST_N must be held low until both supplies are up and CLK runs, and must go low whenever CLK stops, because the
sequencer otherwise keeps its last phases and an integrator would integrate the pedestal current until it clips.
With AVDD first and DVDD late, the power_order bench still sees an npn13G2 above 1.5 V once DVDD comes up
(vce_max_power_order in signoff/pending), so either supply order is not yet shown to be safe.
After RST_N rises, half A integrates in the second CLK period. The mux and buffers start from their reset state
(no mux tail is on during reset), so the held samples after release need time to settle, and a chip must read no
sample before the channel has settled, not merely drop the first one. In the stress bench the supplies ramp over
200 ns and RST_N is released 110 ns after they reach 95 %. The idle held samples are then within 0.2 % FS of their
settled values (the mean of eight late idle samples of the same half) from 0.213 to 0.238 us after the supply
reaches 95 %, depending on the corner (startup in the results table). That figure holds for those conditions only.
With a 10 ns supply ramp at fast_hot or at slow_cold and RST_N released 100 ns after the supplies reach 95 %, held
samples after the first are still more than 0.2 % FS from their settled values 0.2 us after the supply. Every
whole-channel bench of the project reads from half A's period 6 on.

At zero charge the held sample of each half (its pedestal) sits near -0.85 V at the trimmed gain, so the usable
charge of a period runs from 0 to about 18 pC before the output reaches +1 V (0.1 V/pC). The pedestals of the two
halves differ by the offset difference in the results table. Each change of half is seen at the output as a step
from one held sample to the next, which settles within the 22.5 ns before the sampling point, so a downstream ADC
must sample at 22.5 ns after the CLK rising edge that opens the select window and not during the step.
GAIN_TRIM0..2 select C_F (0.76 + 0.065 x code of nominal). A chip sets the code once per die, at 27 C with AVDD at
3.3 V and DVDD at 1.2 V. A pulse whose own period holds 8.5 pC goes into half A at code 3, and the ratio of C_F
gives the code that brings that gain nearest to 0.1 V/pC of the charge in its own period. Because C_F does not
follow that ratio exactly over several steps, the gain is read again at that code, and the code that the second
reading gives is kept. The code then stays over the whole temperature and supply range. The function bench and its
rows use this procedure (`trimmed.tcl function die`), and the crossings row function_supply_temperature holds the
code at both ends of the supply and temperature ranges. The linearity, residue and model benches still search the
code at their own corner, which a chip cannot do, so their gain figures are at that corner's own code. With the
code held, the gain error stays within 10 % at every end of the supply and temperature ranges with typical, slow
and fast transistors (function_supply_temperature in the results table); the worst end is a few points from the
limit, above the project's aim of 5 % (signoff/pending, gain_over_temperature).

## Ports

| port | direction | range | use |
|---|---|---|---|
| AVDD, VSS | supply | 3.0 to 3.6 V | every analog block and the phase drivers |
| DVDD | supply | 1.08 to 1.32 V | sequencer logic |
| INP, INN | input | 1.7 V common mode, up to 90 mV differential peak | photomultiplier signal across the 50 ohm termination |
| IBIAS | input | 20 uA sunk into the IP | bias reference |
| CLK | input | 40 MHz, DVDD levels | period clock |
| RST_N | input | DVDD levels | holds both integrators in reset with the gm steered into A; half A takes the first period after release |
| GAIN_TRIM0..2 | input | DVDD levels, static | integrator capacitor trim, 0.76 + 0.065 x code of nominal, code 3 nominal |
| OUTP, OUTN | output | -1 V to +1 V differential, around 1.25 V common mode at tt (it moves with the corner), 5 pF per side | held sample |
| HALF | output | DVDD levels | 1 while half B is on the output |

## Files

| folder | holds |
|---|---|
| cells/ | xschem leaf schematics: bias, gm, ota, tgate, mux_core, buffer, phase_driver, level_shifter |
| spice/ | integrator, track_hold, mux, the logic interface and the survey_pulse top level |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number SystemVerilog model of the channel and its linearity sweep |
| flow/ | the sequencer through the kit's stock OpenROAD flow: settings, constraints, driver and report reader |
| benches/ | ngspice decks, their post scripts in Tcl, the measurement library, the offset breakdown, and the sequencer's self-checking bench and reset test |
| layout/ | the Magic Tcl script of the mux core and its KLayout helpers |
| tests/ | photomultiplier cases and their writer, planted faults, tests of the measurement code |
| signoff/ | the configurations of the channel and of the drawn mux core, the copy of the locked limits, the list of open items, and in history/ the configuration of the linearity_history rows |
| doc/ | datasheet, design review, crossings table, the record of make line-dev-history, design notes and plots |
