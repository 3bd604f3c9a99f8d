# First held sample after release is not settled

## Seen
In the demo run at tt, the held sample of half A's first window after RST_N release read -0.83 V for a 2 pC
pulse, where about -0.58 V was due. The output was still slewing back from -0.95 V when it was read. Every later
sample was settled. The first function runs measured their gain on that same first sample.

## Cause
While RST_N is low no mux tail is on, so the mux and buffer outputs sit at their common mode. The first select
window asks the buffers for a step of the full pedestal, from a state in which the mux and the buffers' class-AB
stages are far from their operating points, and that step takes most of the window.

## Fix
The trim search, function, residue and linearity benches put their first pulse into half A's second window after
release. The datasheet states that the first held sample after release is not valid. A mux that keeps a tail on
during reset would remove the limitation; it is not built.

## Run
The demo bench at tt (make demo), doc/demo_samples.png.
