# OTA slew rate below 0.1 V/ns

## Seen
A scratch transient of the track-and-hold at tt, whose deck is not kept, slewed at 0.054 V/ns per side after the flip, with Cc = 1.84 pF and no degeneration.

## Cause
The Miller capacitor must be charged from the first stage, which can deliver at most half the tail current (100 uA) into each high-impedance node. For an undegenerated npn pair the slew rate is then only about Vt times the GBW in radians, 0.054 V/ns at 330 MHz.

## Fix
The input npn emitters are degenerated with about 290 ohm each, which halves the pair's gm. Cc was halved to 0.94 pF to keep the GBW near 310 MHz, so the slew rate is 100 uA / 0.94 pF = 0.106 V/ns. The DC gain fell from 81.7 dB to 75.8 dB.
