# Mux pairs and R_E too small for the offset

## Seen
The whole channel's half-to-half offset was 28 mV at 3 sigma against the specification's 15 mV. The deck of
`make mux-offset`, benches/mux_offset.sp, was run with mux and both buffers alone, both halves' inputs at the
held common mode of 1.9 V through 50 ohm, half A selected and then half B, 30 fixed-seed samples at tt, 3.3 V,
27 C. The first-cut mux alone gave 13.6 mV at 3 sigma. Three scratch runs of the same deck, each with one kind
of mismatch turned off (not kept), show where it comes from:

| mismatch left on | offset, 3 sigma |
|---|---|
| all | 13.6 mV |
| all but the npn13G2 | 9.3 mV |
| all but the rppd | 7.4 mV |
| all but the MOS | 15.2 mV |

The pairs and R_E take almost all of it. The MOS share is lost in the spread of 30 samples, because the fold
sources, cascodes and loads are shared by both halves and cancel in the difference.

## Cause
Each side of a pair had 16 npn13G2 instances, and the kit draws one 10% area error per instance whatever its
Nx, which leaves about 2.6 mV sigma in the A-B difference at the output. R_E was one 4 um x 15.1 um rppd per
side (60 um2), and by the breakdown above its mismatch at 0.35 mA gave about 3.8 mV sigma, more than the plan's estimate.

## Fix
Each side now has 96 unit npn13G2 instances (Nx=1), and R_E is four equal rppd segments of 6 um x 92.1 um in
parallel (1 kohm, 2210 um2 a side). The compensation current now enters the centre of each pair's R_C from one
20 uA source, so the two emitters no longer get currents from two mismatched sources. The dummies grew with the
pairs (24 instances of Nx=4 a side) to keep the same emitter area as the pair they face.

With those sizes `make mux-offset` gives 3.9 mV at 3 sigma (30 samples, tt, 2026-12-22), against 13.6 mV for
the first cut with the same deck and seeds. Seed 1 run again at reltol=1e-6 gave the same difference to
within 10 uV, so the figure is not a tolerance effect.

## Cost
The core now holds 480 npn13G2 instances against 80 before. One operating point of the mux-alone deck went
from about 3 s to about 15 s, and one crosstalk run at tt (mux and buffers, two 35 ns transients) from about
26 s to 83 s. The whole channel will be slower too, and its time a period should be measured again before the
CI budget is set. Fewer instances trade straight against the offset: by the kit's 10% a instance, 64 a side
would put the pairs' share at about 3.9 mV at 3 sigma instead of 3.2 mV.
