# gm common-mode loop fights the integrator in reset

## Seen
With RST_N low the gm is steered into integrator A, which is in reset, so the ota holds the virtual ground at
its own output common mode. The gm's common-mode loop holds the same node at VREF. The first gm gave that loop
the whole 0.5 mA of each return source, so any difference between the two references drove the return sources
to zero or to full current. The ota can only source or sink about 0.45 mA a side, so the node was pulled away
and the gm collectors went into saturation. The operating point of the whole channel did not converge and
always failed on the gm's input npn.

## Cause
Two loops hold one node, and the gm loop had far more authority than the ota could absorb.

## Fix
Each return source is now 0.4 mA fixed (a degenerated mirror of IB) plus 0.1 mA under the common-mode loop,
so the loop can move a side by only 0.1 mA. In reset the ota wins and the gm collectors stay near 1.5 V.
The gm transconductance is 3.95 mS at tt (1/253 ohm).

## Run
A scratch DC sweep of the gm alone at tt, and scratch whole-channel transients (not committed). The whole-channel operating point still does not converge; see
whole-channel-operating-point.md.
