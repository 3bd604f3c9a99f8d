# Tail share in the model's charge sweep

The model's hold parameters come from a charge sweep of the whole channel (benches/model_hold.sp) with the
photomultiplier's own pulses, which leave part of their charge in the next period, where the other half
integrates. We first counted each sample's charge as its own pulse plus 15/85 of the pulse before it, which is
what tests/cases/pmt_pulse.tcl puts in the next period. The fit of the held samples then missed the channel's
output by up to 42 mV (sweep_check_mv in the model bench at tt, commit 8d465bb), and the gains of the halves came
out a third apart.

When the share is fitted with the polynomial, it comes out at 0.149 for both halves at tt instead of 0.176, and the
held samples lie within 0.14 mV rms of the fit (commit 34593c3). Where the rest of the tail goes was not
traced. The most likely path is the make-before-break steering and the gm's delay, which hand part of the current at
the period's end to the half that integrates next, so it is counted in the own pulse's gain.

A first sweep with pulses confined to their own periods needed no tail term, but its gain was 0.6% (tt) and 1.4%
(slow_cold) below the gain that the mid-scale pulse of the photomultiplier shows, which left model_agreement at
0.46% FS at slow_cold (commit 07bdfe0).
So the sweep uses the real pulse shape, and the model bench fits the share at each corner and prints it
(tail_share_a, tail_share_b).

The runs were `signoff sim` of the model bench on 2026-12-22, at the commits named, with a stand-in of the
model's equations in place of model/, which had not landed yet.
