# Fold node follows the output under 2 x Qfs

## Seen
At 2 x Qfs the track-and-hold can present about 1.275 V differential to the mux, far past the pair's linear
range of about 0.72 V. The design review (second review, C3) found the overload samples taking the pairs to
1.47 to 1.48 V after release, and the earlier headroom sweep had stopped at 0.7 V.

## Cause
Once a pair is fully switched, the fold source of the off side delivers all of I_fold into R_L, so that output
rises to R_L x I_fold whatever the fold-node bias. The cascode then runs in triode and its fold node, the
collector of the off npn, sits just above the output. The off npn's emitter is lowest near the switching point,
at about 0.75 V in the cold. With I_fold = 0.95 mA and R_L = 2.29 kohm the output went to 2.18 V, so the fold
node reached about 2.3 V and the off device about 1.5 V. Because R_L is set by the gain and R_E, only the
output common mode can bring R_L x I_fold down.

## Fix
The fold sources are 0.89 mA (XMFP/XMFN, 25 units of 4.45 um), so R_L x I_fold is 2.05 V and the output
common mode is 1.25 V instead of 1.4 V. The fold node still idles near 2.0 V, and under full switching it rises
by 0.16 V at most. The wide cascodes of the first fix stay.

## Run
`make mux-headroom` on 2026-12-22. Half A is ramped over the span given through 50 ohm while half B is held at
-0.42 V, and the figures are taken after the supply ramp. Gain is the differential output over -0.5 to +0.5 V.

| corner | span | Vce max, every mux and dummy npn | least Vce, selected pair | fold node max | gain |
|---|---|---|---|---|---|
| ss, wcs, 3.6 V, -40 C | +-0.5 V | 1.189 V | 0.631 V | 2.073 V | 2.050 |
| ss, wcs, 3.6 V, -40 C | +-1.275 V | 1.352 V | 0.215 V | 2.158 V | |
| tt, 3.6 V, -40 C | +-0.5 V | 1.177 V | 0.618 V | 2.066 V | 2.053 |
| tt, 3.6 V, -40 C | +-1.275 V | 1.350 V | 0.201 V | 2.158 V | |
| tt, 3.6 V, 105 C | +-0.5 V | 0.993 V | 0.436 V | 2.080 V | 1.990 |
| tt, 3.6 V, 105 C | +-1.275 V | 1.166 V | 0.033 V | 2.179 V | |
| ff, bcs, 3.6 V, 105 C | +-0.5 V | 0.984 V | 0.425 V | 2.075 V | 1.995 |
| ff, bcs, 3.6 V, 105 C | +-1.275 V | 1.164 V | 0.026 V | 2.180 V | |
| ss, wcs, 3.0 V, -40 C | +-0.5 V | 1.166 V | 0.608 V | 2.050 V | 2.047 |
| ss, wcs, 3.0 V, -40 C | +-1.275 V | 1.336 V | 0.193 V | 2.141 V | |

At 3.0 V, ss and -40 C the fold sources keep at least 0.95 V and the cascodes 0.27 V over the full scale, and
the gain is within 2.4% of two. The least Vce under overload is the on device saturating against its fold node,
which is harmless.

## Open
The output common mode of the channel moves from 1.4 V to 1.25 V with this change. The buffer was checked only
as the load of these runs. The stress bench, with the real track-and-hold clipping, should confirm the 1.35 V.
