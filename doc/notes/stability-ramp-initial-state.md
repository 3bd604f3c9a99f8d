# Stability ramps started from the previous configuration

## Seen
With the real gm first added to benches/stab_integrator.sp as a second half beside the first, the hold
configuration printed an operating point 2222 mV away from its ramp's end at tt, with unchanged margins. Run
alone, the same configuration moved by 4.8 mV. The bench as committed showed the same dependence on a smaller
scale: 27.6 mV in hold at tt after the integrate configuration, 4.8 mV without it.

With the ramps starting from zero, hold at fast_hot still lost its operating point in the two-half deck, even with
nodesets on the gm's internal nodes: gmin stepping, source stepping and the transient fallback all failed. Each
half alone converged, the first directly and the gm half through gmin stepping.

## Cause
A `uic` transient starts from the nodeset values. After the first configuration the nodeset parameters hold its
ramp's end voltages, so each later ramp began with the nodes at the previous configuration's voltages and the
supplies at zero, and where it ended depended on the configurations before it. A scratch deck of the gm alone, not
kept, showed a node starting its `uic` transient at its nodeset value.

The second failure is put down to gmin stepping, which the gm half needs and which did not get through the first
half's weakly held nodes in hold. It was not traced further.

## Fix
Every nodeset parameter is set to zero before each ramp, so each configuration ramps from zero as intended. The
real gm replaces the stand-in in a configuration of its own through `.if (gm_loop == 0)`, so the first three
configurations simulate the same circuit as before and the gm configuration has only its own half to solve. The
margins of the first three are unchanged to the printed digit except hold at tt, 78.2030 to 78.2034 deg in
differential mode. The largest move between ramp end and operating point:

| configuration | tt | slow_cold | fast_hot |
|---|---|---|---|
| integrate | 7.3 mV | 10.7 mV | 4.7 mV |
| hold, before | 27.6 mV | 44.8 mV | 15.1 mV |
| hold, after | 4.8 mV | 7.8 mV | 2.9 mV |
| reset, after | 0.10 mV | 0.10 mV | 0.09 mV |

## Runs
`signoff sim signoff/survey_pulse.toml stab_integrator --corner CORNER` at tt, slow_cold and fast_hot on
2026-12-22, before and after the change (largest move of a key node between ramp end and operating point). The
runs of each half alone at fast_hot were scratch decks, which are not kept.
