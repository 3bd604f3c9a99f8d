# Fold nodes rise under overload

In `make mux-headroom MUX_PROCESS=tt MUX_PASSIVE=typ MUX_VDD=3.3 MUX_TEMP=27` the largest npn13G2 collector-emitter voltage was 1.18 V over the mux input full scale (-0.5 V to +0.5 V differential), but 1.40 V at 0.7 V differential, and 1.47 V at slow_cold once that corner could be simulated. The fold node on the side of the rising output climbed from 1.90 V to 2.25 V.

Under overload one tail is almost fully switched, so the output on that side goes to about 1.4 V + R_L x 0.35 mA, near 2.1 V, whatever the bias. The pmos cascode then runs in triode and lifts its fold node, which is also the collector of the npn with the lowest base. The fold node under overload is the output plus the triode drop of the cascode, so the fold-node bias does not set it.

## What was tried

An hv nmos cascode between the collectors and the fold nodes, with its gate referred to VREF, would hold the collectors whatever the output does. It does not fit. With its source near 1.85 V the body effect puts its gate-source voltage at 1.2 V to 1.3 V for 0.36 mA (40 um wide), so the gate must sit at 3.04 V at tt and 3.12 V at ss and -40 C, above a 3.0 V supply. Clamps on the fold node or the output were also ruled out, because a MOS knee is too soft to stay off at full scale and still hold the node 0.1 V higher.

## Fix

The cascode pmos (XMCP, XMCN) is four times wider (320 um), so its triode drop under overload is smaller. Its gate replica XMRC now runs at the same current density as the cascode at idle, which puts the fold nodes on the replica node XR (2.02 V at every corner, against 1.90 V before). The cascode then stays in saturation over the full scale, with at least 0.16 V across it at slow_cold.

| corner | fold node idle | Vce max, +-0.5 V | Vce max, 0.7 V overload | fold node max |
|---|---|---|---|---|
| tt, 3.3 V, 27 C | 2.021 V | 1.154 V | 1.326 V | 2.185 V |
| ss, 3.0 V, -40 C | 2.012 V | 1.224 V | 1.407 V | 2.181 V |
| ff, 3.6 V, 105 C | 2.025 V | 1.065 V | 1.226 V | 2.189 V |

At slow_cold the margin under overload is only 0.09 V. The same runs print a peak Vce of 1.63 V to 1.70 V during the bench's 0.5 us supply ramp (`vce_max_startup_v`), which is above the 1.5 V limit. That needs the stress bench and the real bias start-up to confirm.
