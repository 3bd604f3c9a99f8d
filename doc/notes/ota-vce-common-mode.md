# Input npn Vce followed the input common mode

## Seen
The first ota held its input collectors on fold nodes near 2.3 V against ground, while the emitters follow the input common mode. The stress bench showed 1.89 V on the integrator otas at tt, 3.6 V, -40 C, and 1.99 V at slow_cold during the supply ramp.

## Cause
Every dip of the virtual ground (reset, steer-on, supply ramp) lowers the emitters and leaves the collectors where they are, so the dip becomes Vce.

## Fix
Each input collector is now held by an sg13_hv_nmos cascode whose gate G follows the tail. A 10 uA mirror of IB flows from G through a diode-connected unit of the cascode and about 60 k of rppd into the tail, and an equal sink at the tail keeps the pair at 200 uA. The collector then sits one 10 uA drop (about 0.6 V) above the emitter, since the replica cancels the cascode's Vgs and its body effect. A 0.34 pF capacitor from G to the tail keeps G on the tail through fast steps. The fold sources and pmos cascodes are referred to AVDD above the nmos cascodes, so no npn sees the fold node. An npn cascode was not used because its own Vce would be the fold node minus the input collector, about 1.5 V at 3.6 V.

At slow_cold and 3.0 V G sits about 0.17 V below AVDD, which the wide pmos source still handles. When the pair carries little current (input common mode near 0 V) the cascode Vgs falls below the replica's, and Vce rises to about 1.1 V.

## Runs
`signoff sim signoff/survey_pulse.toml ota --corner CORNER` on 2026-12-22, largest input npn Vce:

| corner | supply ramp in reset | reset connection, input CM 0 to 2.6 V | open loop, input CM 0 to 2.6 V |
|---|---|---|---|
| tt | 0.648 V | 1.019 V | 1.136 V |
| slow_cold, 3.0 V | 0.631 V | 1.033 V | 1.110 V |
| slow_cold, 3.6 V | 0.730 V | 1.083 V | 1.160 V |
| fast_hot | 0.622 V | 0.943 V | 1.163 V |
