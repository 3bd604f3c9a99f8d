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

RESULTS_TABLE

## Using it

Two commands do all the work on a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make demo` | builds the netlists and the sequencer, runs the whole channel at the typical corner on a pulse train, prints the held samples and writes `doc/demo_samples.png` |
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
