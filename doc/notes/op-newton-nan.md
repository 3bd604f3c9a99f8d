# Every operating point with the ota starts with a NaN

## Seen
Each `op` that contains the ota, even the ota alone in build/work/integrator2/olsweep.sp, prints "The temperature limiting function received NaN". In the stability benches direct Newton, gmin stepping and source stepping then all fail, and ngspice falls back to a transient operating point. That fallback sometimes failed as well, which left a configuration without a result.

At fast_hot no configuration of stab_integrator and only the track configuration of stab_track_hold converged under `signoff sim signoff/survey_pulse.toml BENCH --corner fast_hot`. At slow_cold the ota alone (build/work/integrator2/opchk_sc.sp) converged through the transient fallback to a false point with the tail at 0 V and the outputs at 1.65 V. The same ota started normally from a supply ramp (ramp_sc.sp), so this is not a latch of the circuit.

## Cause
The first Newton steps start from zero volts, and the npn13G2 self-heating node diverges there. Nodesets on the ota's internal nodes made it worse. We have not found the root cause in the model.

## Fix
Not fixed in the cell. With the 100 k bleeds and the trim capacitors parked on the virtual ground, every configuration of both stability benches converged through the transient fallback at tt and slow_cold. Whole-channel decks should expect the same fallback, and `.option rshunt=1e12` made the fast_hot runs worse in a scratch run whose deck is not kept.
