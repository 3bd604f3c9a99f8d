# Stability benches had no operating point at fast_hot

## Seen
stab_integrator and stab_track_hold printed no margin at fast_hot, because `op` failed from zero volts and the transient fallback stopped on the npn13G2 self-heating node. An `op` run after a supply-ramped `tran` started from zero again: the first Newton step sets the junctions afresh and ignores the previous solution, so the same failure followed. ngspice's own transient operating point (`optran` with a ramp) stopped in the same way.

## Fix
Each configuration first ramps every source from zero in 200 ns and runs 1.5 us with `uic`. The end voltages of the bench nodes, of the ota's internal nodes and of the two HBT thermal nodes are set as `.nodeset` values through `alterparam` and `reset`, and the `op` then converges in a few Newton steps. Nodesets on fewer nodes (the ota's nodes without the thermal nodes) fell back to gmin stepping and failed. The ramp's time step is capped at 0.2 ns, because the track-and-hold ramp stalled at fast_hot with a zero-current input npn.

Each configuration prints the largest move of a key node (outputs, virtual grounds, ota tails) between the ramp's end and the operating point. It is below 0.01 mV in the track-and-hold and 15 to 45 mV in the integrator, where the 100 k bleeds and the gm's 10 M loads have not settled after 1.5 us. The operating point is the settled one.

## Runs
`signoff sim signoff/survey_pulse.toml stab_integrator --corner CORNER` and the same for stab_track_hold on 2026-12-22: every configuration converged at tt, slow_cold and fast_hot (largest shift 44.8 mV, stab_integrator at slow_cold).
