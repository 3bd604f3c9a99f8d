# Second operating point of a deck fails with NaN

## Seen
In the stability benches, the first `ac` of a control block converged, but any later `op` or `ac` in the same deck failed with "The temperature limiting function received NaN", failed gmin and source stepping, and NaN on every node. Changing sources with `alter` between the analyses made no difference. An `op` followed by `ac` in build/work/integrator/t2.sp showed it.

## Cause
Each new operating point starts from the previous solution. With the npn13G2 self-heating node in the ota this start diverged. Why was not found.

## Fix
The benches set every phase control and injection source from parameters and run `alterparam` then `reset` before each `ac`, so every operating point starts from a fresh parse.
