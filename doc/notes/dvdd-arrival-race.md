# Integrator A leaves reset while DVDD is still ramping

## Seen
The power_order bench misses vce_max_power_order at all six of its conditions. Every run peaks in the
track-and-hold A ota's first input npn at about 1.375 us. The switch controls that the bench saves show the chain:

| time | what happens |
|---|---|
| 1.13 to 1.15 us | reset A (`ra`) falls while RST_N is low and DVDD is at 0.8 to 0.9 V on its ramp |
| 1.15 to 1.36 us | integrator A takes the gm's pedestal current with nothing to clear it |
| 1.365 to 1.377 us | the track-and-hold A ota's input emitters fall from 1.39 V to 0.16 V while its first collector is still at 1.9 V, so Vce reaches 1.65 V |

The fall of `ra` is a smooth transition of about 0.5 ns. In a run that passes, reset A first opens at 1.331 us,
after release, and the peak is 1.16 V (tt, -40 C). Whether a run fails moved with details that should not matter:
one more `save` line in the deck, a start-up file with a different source path, or a shorter run.

## Cause
The phase driver is not upset. It follows its RST input, and in the failing runs the co-simulated sequencer never
delivers its reset level on `rst_a` and `rst_b`.

While RST_N is low the RTL gives `steer_a = 1` and `rst_a = rst_b = 1`. A small deck of the co-simulated sequencer
alone, with RST_N and CLK held low, shows all three at 1 after the d_cosim delay of 0.1 ns. In the whole-channel
decks ngspice's event history (`eprvcd` after the transient) shows two outcomes:

| run | `steer_a` | `rst_a`, `rst_b` | reset A first opens | vce_max_v |
|---|---|---|---|---|
| fails | 1 at 0.1 ns | stay 0 until the sequencer's first reset after release (1.368 and 1.343 us) | 1.14 to 1.15 us | 1.61 to 1.65 V |
| passes | 1 at 0.1 ns | 1 at 0.1 ns | 1.331 us | 0.98 to 1.22 V |

With RST_A at 0, the phase driver's input inverter on DVDD drives `rst_in_n` up with DVDD, and once `absent` has
let go, the 6 um clear nmos overpowers the 0.5 um latch pmos at 0.8 to 0.9 V of DVDD (tt). That is the smooth flip
of reset A. RST_B is at 0 as well, so reset B opens too, but the gm is steered into A, so integrator B gets no
pedestal.

The lost outputs are those that the co-simulation reports in its first step at time zero. The d_cosim code model
has no support for abandoning a time step, and which of those first reports reach the output bridge depends on how
the first analog steps go. That explains why the outcome moves with a probe or the start-up file. The loss inside
ngspice was not traced. Setting `irreversible=1` on the d_cosim model changed nothing.

## What this means for the phase driver
The cell is left unchanged. A stronger latch hold, a detector threshold nearer the full DVDD, or a forced state
held a little longer would only delay the opening, because the wrong command lasts until RST_N is released. The
power_order state check at 0.5 and 0.95 us cannot see the fault either, because `absent` forces the phase driver
outputs at those times whatever the sequencer says.

## Fix in the sequencer model, tried and taken out
The sequencer gets its reset as an edge after time zero. A first try in scratch copies of the six decks took the
co-simulation's reset input as the OR of RST_N and a 1 ns pulse. Every output then arrived at 2.1 ns, and reset A
first opened after release. Built into spice/logic.sp, the same pulse stopped the function bench at tt with
"time reversal in Icarus Shim VPI", because its edge fell inside the 20 ns supply ramp of the bench channel, where
ngspice rejects steps and d_cosim cannot go back. The logic deck now gives the sequencer's RST_N a 10 ps high glitch
at 40 ns instead, between CLK edges and after the bench supplies are up, so the asynchronous reset reports every
output again. A glitch that short is never sampled by the synchronizer.

| corner | vce_max_v at -40 C | vce_max_v at 105 C | state errors (DVDD absent, clock stopped) |
|---|---|---|---|
| tt | 1.161 V | 1.011 V | 0, 0 |
| slow_cold | 1.111 V | 0.989 V | 0, 0 |
| fast_hot | 1.218 V | 0.980 V | 0, 0 |

The function bench at tt gave gain_err_pct 2.612 % and 13.92 mA with the glitch, against 2.611 % and 13.92 mA in
the local .ci/run on 4766fbe.

In the local `.ci/run` on a clean clone of baca4dd (2026-12-22) the glitch held power_order, but the stress run at
fast_hot, -40 C and 3.6 V stopped with "timestep too small" at 0.74 us on the track-and-hold B ota's first npn,
which the same run without the glitch had passed. The glitch changes the time steps of every whole-channel bench,
and that npn near zero current is the one the note on whole-channel runs that stop with "timestep too small"
describes. The glitch was taken out again (f554abe), and vce_max_power_order stays open until a mend leaves the
other benches' time steps alone, or that npn stops being fragile.

## Runs
The fix, 2026-12-22, on 89bfc70: `signoff sim signoff/survey_pulse.toml power_order --corner C --at temp=-40,105
--at vdd=3.6 -j 2` for C in tt, slow_cold and fast_hot, and `signoff sim signoff/survey_pulse.toml function --corner tt`.
The first pulse at 1 ns in the logic deck: the same function run, which stopped.

All on 8e3c1fb, 2026-12-22, at 3.6 V. The signoff figures come from, for each corner C,

    signoff sim signoff/survey_pulse.toml power_order --corner C --at temp=-40,105 --at vdd=3.6 -j 2

Each of those decks was then rerun in its own folder with ngspice and signoff's start-up file, with `eprvcd` of the
sequencer's event nodes and a `wrdata` of vectors the deck already saves added after the transient. A second copy
also had the 1 ns reset pulse in front of the co-simulation.

| corner, temperature | signoff vce_max_v | rerun: vce_max_v, `rst_a` delivered, reset A first opens | with reset pulse: vce_max_v, reset A first opens |
|---|---|---|---|
| tt, -40 C | 1.650 V | 1.650 V, no, 1.151 us | 1.160 V, 1.331 us |
| tt, 105 C | 1.614 V | 1.614 V, no, 1.139 us | 1.010 V, 1.332 us |
| slow_cold, -40 C | 1.539 V | 1.111 V, yes, 1.332 us | 1.111 V, 1.332 us |
| slow_cold, 105 C | 1.503 V | 0.989 V, yes, 1.332 us | 0.989 V, 1.332 us |
| fast_hot, -40 C | 1.639 V | 1.217 V, yes, 1.331 us | 1.218 V, 1.331 us |
| fast_hot, 105 C | 1.696 V | 0.980 V, yes, 1.331 us | 0.980 V, 1.331 us |

Every rerun in which `rst_a` and `rst_b` were lost failed, and every rerun in which they arrived passed. The tt,
-40 C deck with one more `save` line (integrator and track-and-hold A nodes) delivered them and gave 1.160 V. With
`irreversible=1` on the d_cosim model, the two tt decks gave 1.650 V (-40 C) and 1.614 V (105 C) again, with the
same outputs lost. The two tt decks with the reset pulse and without the event history gave the same 1.160 V and
1.010 V. The signoff runs have not been repeated with the pulse, because the logic deck is not part of this change.

The small deck of the sequencer alone ran 5 ns at 27 C with the same `sequencer.vvp` and bridges. The waveform
figures under Seen come from the tt, -40 C run on 679e023, 2026-12-22, with a `wrdata` of the saved switch controls
added to its deck:

    signoff sim signoff/survey_pulse.toml power_order --corner tt --at temp=-40 --at vdd=3.6
