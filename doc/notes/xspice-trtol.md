# Time-step tolerance under XSPICE

ngspice cuts trtol from 7 to 1 for the whole circuit once any XSPICE device is present, and the sequencer's bridges and co-simulation are such devices. In the first channel `set xtrtol=7` gave the time back but moved held samples after a pulse by about 7 mV, most likely through the input bridge, whose CLK edge then fell on coarser time points. Since the clock and reset edges carry corners 2.5 ps either side of the bridge threshold, no window inherits the time step, and the tolerance can be relaxed.

| run, tt, 2026-12-22 | trtol 1 | xtrtol 7 | difference |
|---|---|---|---|
| offset bench, no mismatch: ped_a, ped_b | -0.73391, -0.73558 V | -0.73377, -0.73526 V | 0.14, 0.32 mV |
| offset bench: CPU | 97.5 s | 76.4 s | -22% |
| function bench: s_a_pulse, s_b_pulse | -47.12, -52.36 mV | -46.44, -51.39 mV | 0.68, 0.97 mV |
| function bench: s_a_ped, s_b_ped | -925.56, -926.21 mV | -925.38, -926.03 mV | 0.18, 0.18 mV |
| function bench: gain_err_pct | 3.346% | 3.404% | 0.06% |
| function bench: CPU, trim search included | 423 s | 242 s | -43% |

The offset runs used the 61 uA pedestal source that preceded the final one. The numerical error of about 1 mV after a pulse is a quarter of the residue limit and is counted with the reltol=1e-4 reference that the residue, linearity and offset figures get outside CI.

Runs: `signoff sim signoff/survey_pulse.toml offset --corner tt --samples 0` and `function --corner tt`, each on a scratch copy of the deck with and without the setting.

## Seen later: time step collapse at 7
With the 96-instance mux, one offset sample of 30 at tt (seed 5) and one of 10 in the offset breakdown stopped at 88.8 ns with "Timestep too small" in a device of mux pair B or its dummies, during the reset that precedes release. The same deck ran through without the setting, and at xtrtol=2 and 4.

| seed 5 at tt | trtol 1 | xtrtol 2 | xtrtol 4 | xtrtol 7 |
|---|---|---|---|---|
| ped_a, ped_b | -822.93, -818.37 mV | -822.91, -818.22 mV | -822.81, -818.01 mV | stopped at 88.8 ns |
| CPU | 106.6 s | 86.4 s | 69.0 s | |

Every whole-channel deck now sets xtrtol=4. The runs are the sample's own deck from `signoff sim signoff/survey_pulse.toml offset --corner tt`, rerun in ngspice with only the setting changed (scratch copies, not kept), three at a time.
