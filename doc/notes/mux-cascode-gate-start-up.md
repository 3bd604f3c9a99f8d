# Mux cascode gate late at power-up

## Seen
In the stress bench's supply ramp with RST_N low (tt -40 C and slow_cold, 3.6 V) the mux pairs reached 1.76 to
1.81 V collector-emitter and the dummies 1.54 to 1.64 V, as the design review records (second review, C3).
benches/mux_startup.sp shows the same on the mux alone: the mux and both buffers, every input driven through
50 ohm and 0.2 pF, AVDD, IBIAS and VREF ramped from zero to 3.6 V in 200 ns. With the first-cut bias at tt,
-40 C the cascode gate VCASC rose to 2.94 V, a fold node to 3.59 V, and pair A to 2.68 V.

## Cause
The cascodes XMCP/XMCN are 320 um wide, and their gates couple to their n-well, which is tied to AVDD. Nothing
held VCASC down in the ramp but the 20 uA replica sink, and that sink is itself a mirror that comes up with the
bias. The cascodes stayed off, and the fold sources pulled both fold nodes up toward AVDD. The tail mirror's
gate node (about 0.9 pF of gates on 40 uA) also lagged the fold sources by about 10 ns after the ramp, so for a
while the pairs ran like a fully switched pair and lifted the fold nodes again.

## Fix
A 3.7 pF cap_cmim (XCV) from VCASC to VSS divides the well coupling, so VCASC follows less than a tenth of
AVDD and the replica diode XMRC raises it only as XR comes up. The tail mirror's reference is now four units
(160 uA), so the tails come up with the fold sources. Nothing in the mux bias depends on an ideal element, and
the fold nodes no longer rise above their run value.

We first tried an nmos diode from VCASC to ground as a clamp, which holds VCASC hard both ways. But it sets the
fold node at one nmos Vgs plus one pmos Vsg, which spread from 1.93 V (ff, 105 C) to 2.21 V (ss, -40 C) in
`make mux-headroom`, so it was dropped for the replica and cap.

## Run
`make mux-startup` on 2026-12-22, at 3.6 V:

| corner | Vce pair A | Vce pair B | Vce dummies | fold node max | fold node at 600 ns | VCASC max / run |
|---|---|---|---|---|---|---|
| tt, -40 C | 1.161 V | 0.521 V | 0.447 V | 2.049 V | 2.049 V | 0.568 / 0.568 V |
| tt, 105 C | 0.965 V | 0.221 V | 0.206 V | 2.052 V | 2.052 V | 0.641 / 0.641 V |
| ss, wcs, -40 C | 1.169 V | 0.539 V | 0.506 V | 2.053 V | 2.053 V | 0.503 / 0.503 V |
| ff, bcs, 105 C | 0.965 V | 0.211 V | 0.197 V | 2.056 V | 2.056 V | 0.711 / 0.711 V |

Half A is selected and held at +0.5 V, half B at -0.5 V, so pair A's highest figure is its off device at full
scale, not a start-up peak. The first-cut row above came from the same deck with the committed mux of the first
channel at tt, -40 C (a scratch run, not kept).

## Open
XCV charges through XR's 34 kohm (about 150 ns with 3.7 pF), so the fold nodes creep up by about 40 mV in the
400 ns after the ramp. That is well inside the Vce limit, but the stress bench
should confirm it against the channel's start-up time.
