# The whole channel has no operating point in ngspice

## Seen
Every `op` of the whole channel at tt failed: dynamic and true gmin stepping, source stepping and the
transient operating point all gave up, each time with "timestep too small; trouble with xdut.xgm.xq1[15]".
Adding `.option rshunt=1e12`, turning the npn self-heating off, setting the logic bridges' unknown level to 0
and bounding the gm's common-mode loop (gm-common-mode-authority.md) did not change it. Each attempt took 5 to
7 minutes of CPU. A transient that starts from zero supplies converges at once and runs.

## Cause
Not found. The blocks converge on their own; the failure shows only with all of them together, and always on
the gm's input pair.

## Fix
Every whole-channel bench starts with the supplies ramped from zero in 20 ns and RST_N low, which is also how the
chip starts. RST_N rises at 102 ns, so half A integrates from 130 ns. The cost is about four periods of
simulation a run. The stress bench ramps over 200 ns instead and takes its settled pedestals from idle periods
long after its last pulse.

## Run
Scratch operating-point runs of the whole channel at tt, and a ramped transient of 450 ns (not committed).
