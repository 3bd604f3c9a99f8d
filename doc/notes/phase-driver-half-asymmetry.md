# Steering windows of the two halves differed by 58 ps

## Seen
With the first DVDD-absent pulls in the phase driver, the phases bench at slow_cold printed window_spread_ps = 58
(0.1 before) and make-before-break overlaps of 700 ps from A to B and 570 ps from B to A.

## Cause
The steering pulls shared one source node, and each half's strap turned on a device from that node onto a
different side of the steering shifter's latch: the set side in A, the clear side in B. Each half's latch
therefore carried the node's capacitance on a different side, and the halves switched at different times.

## Fix
Every pull is now a series pair whose top device is gated by the DVDD-absent node, so in normal operation each
latch node carries one off drain in both halves. The strap gates only the lower device. The phases bench then
printed window_spread_ps = 1.0 and overlaps of 556 ps both ways at slow_cold, and 0.2 ps and 641 ps at fast_hot.

## Run
`signoff sim signoff/survey_pulse.toml phases --corner slow_cold` and `--corner fast_hot`, 2026-12-22.
