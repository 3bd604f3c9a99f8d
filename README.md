# survey-pulse

survey-pulse is an analog IP block on IHP SG13G2 for photomultiplier and scintillator readout in radiation-gauging
and X-ray inspection chips. It is a fully differential, interleaved gated integrator: a degenerated npn
transconductor turns the pulse on the 50 ohm termination into a current, which two switched integrators take in
turn, one 25 ns period each. Each integrator is sampled by a bottom-plate track-and-hold at the end of its period
and reset while its sample is held. A gain-of-two multiplexer picks the held half and a class-AB buffer drives the
ADC driver, so the output carries one held sample every 25 ns at +-1 V full scale (0.1 V/pC nominal).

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

The table lists every row of the specification with the figures of the runs that made them: one
`signoff sim signoff/survey_pulse.toml BENCH --corner CORNER` run per bench and corner on 2026-12-21, schematic
netlists with estimated wire loads (no layout is drawn yet), commit "Measure after the first held sample". The
offset rows are 30 fixed-seed mismatch samples. CI reruns all of it with `signoff run`, whose output is the
record of each landing; rows that miss stand in `signoff/pending` with their reasons.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| function_typical (gain error, worst half) | at most 10 % | 1.20 % | | | met (tt only) |
| function | at most 10 % | 1.20 % | 2.93 % | 0.42 % | met |
| supply_current | at most 15 mA | 13.6 mA | | | met (tt only) |
| gain_a / gain_b | 0.09 to 0.11 V/pC | 0.1005 / 0.1005 | 0.0872 / 0.0864 | 0.0988 / 0.0988 | missed at slow_cold, open |
| line_dev_a / line_dev_b | at most 0.3 % FS | 0.122 / 0.140 % | 6.87 / 4.62 % | 0.153 / 0.161 % | missed at slow_cold, open |
| residue_a / residue_b | at most 0.2 % FS | 0.033 / 0.040 % | 0.211 / 0.642 % | 0.331 / 0.342 % | missed at slow_cold and fast_hot, open |
| crosstalk_a / crosstalk_b | at most 0.1 % FS | 0.0007 / 0.0007 % | 0.0007 / 0.0007 % | 0.0010 / 0.0010 % | met |
| offset_diff (3 sigma, 30 samples) | at most 15 mV | 28.3 mV | 27.1 mV | | missed, open |
| vce_max (3.6 V, -40 and 105 C) | at most 1.5 V | 1.89 V | 2.02 V | 2.09 V | missed, open |
| startup | at most 1.0 us | over 1.16 us | over 1.16 us | over 1.16 us | missed, open |
| stab_integrator_dm / _cm | at least 60 / 45 deg | 69.8 / 55.2 | 77.7 / 61.6 | no operating point | open |
| stab_track_hold_dm / _cm | at least 60 / 45 deg | 78.8 / 56.9 | 77.9 / 63.3 | no operating point | open |
| stab_buffer | at least 60 deg | 67.5 | 64.0 | 64.5 | met |
| noise (stretch, estimate from .noise and kT/C) | at most 0.7 mV rms | 1.11 mV | 1.02 mV | 1.18 mV | missed, gates nothing |
| pedestal_range (the project's own, 30 samples) | at least 0 mV | 93 mV | 173 mV | | met |
| inl, inl_stretch, model_agreement | 0.5 / 0.2 / 0.5 % FS | | | | model not built, open |
| logic_bench, logic_checks, logic_reset | 0 / 200 / 0 | | | | sequencer bench not built, open |
| flow_route, flow_setup_*, flow_hold_* | 0 / 0 ns | | | | flow script not built, open |

The planted fault `uncrossed_dummy` (one dummy pair of the mux wired uncrossed) moved crosstalk_b from 0.0007% to
2.09% of FS at tt in a hand run of the crosstalk bench on a patched copy, made before the buffer was redesigned; CI repeats it as a `[[fault]]` at every corner.

Whole-channel runs start from a supply ramp, because ngspice finds no operating point for the whole channel
(doc/notes/whole-channel-operating-point.md). A simulated 25 ns period costs about 11 CPU seconds at tt: 228 ns
took 97 s with KLU, in a run alone on the machine. At slow_cold it costs about 5% more: the function benches at
tt and slow_cold, run side by side under the same load of about twelve runs on eight cores, took 16.6 and 17.5 s
a period. The 105-period linearity run is the longest single job, 38 to 41 minutes under that load, so its bench
has a time-out of 75 minutes. The whole of `.ci/run` on a fresh clone with an empty HOME took 49 minutes on 8
cores on 2026-12-21 (22:02 to 22:52) and ended with SIGNOFF OPEN: every miss stands in `signoff/pending`, and the
planted fault was caught.

## Using it

Two commands do all the work on a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make demo` | builds the netlists and the sequencer, runs the whole channel at the typical corner on a pulse train, prints the held samples and writes `build/demo_samples.png` |
| `make test` | builds everything from source, runs the measurement-code tests, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs what the checks use and calls `make test`.

The project needs these tools, which are on the machine and are not installed by the project: ngspice 45 with
d_cosim and Icarus Verilog (`ivlng`), xschem, Icarus Verilog, Tcl 8.6, GNU make, the IHP SG13G2 kit in
`$PDK_ROOT/ihp-sg13g2`, and `signoff`, the sign-off command. `signoff` judges every figure against the locked limits
and ends with one verdict line; only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands on the list of open items, `signoff/pending`, which CI prints.

## Ports

| port | direction | range | use |
|---|---|---|---|
| AVDD, VSS | supply | 3.0 to 3.6 V | every analog block and the phase drivers |
| DVDD | supply | 1.08 to 1.32 V | sequencer logic |
| INP, INN | input | 1.7 V common mode, up to 90 mV differential peak | photomultiplier signal across the 50 ohm termination |
| IBIAS | input | 20 uA sunk into the IP | bias reference |
| CLK | input | 40 MHz, DVDD levels | period clock |
| RST_N | input | DVDD levels | holds both integrators in reset with the gm steered into A; half A takes the first period after release |
| GAIN_TRIM0..2 | input | DVDD levels, static | integrator capacitor trim, 0.80 + 0.065 x code of nominal, code 3 nominal |
| OUTP, OUTN | output | -1 V to +1 V differential around 1.4 V, 5 pF per side | held sample |
| HALF | output | DVDD levels | 1 while half B is on the output |

RST_N must be low whenever CLK stops, because the sequencer holds its last phases otherwise and an integrator
would then integrate the gm's pedestal current until it clips. The supplies may come up in either order. While
DVDD is absent, the phase drivers hold the reset state from AVDD alone: both integrators in reset, the gm steered
into A, both track-and-holds tracking and no half selected. The power_order bench checks both cases.

## Files

| folder | holds |
|---|---|
| cells/ | xschem leaf schematics: bias, gm, ota, tgate, mux_core, buffer, phase_driver, level_shifter |
| spice/ | integrator, track_hold, mux, the logic interface and the survey_pulse top level |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks, their post scripts in Tcl and the measurement library |
| tests/ | photomultiplier cases and their writer, planted faults, tests of the measurement code |
| signoff/ | the configuration, the copy of the locked limits and the list of open items |
| doc/ | datasheet, design review, design notes and plots |
