# Stability benches ran the hold configuration at a wrong operating point

## Seen
In the hold configuration of benches/stab_integrator.sp the ota inputs sat at 1.46 V instead of 1.9 V, with the tail node at 0.67 V. It showed in an `op` of the bench deck in build/work/integrator2/oph.sp.

## Cause
With steering and reset open, the virtual-ground nodes reach DC only through the 1 G bleeds. The npn base current (a few hundred nA) dropped 0.4 V across them.

## Fix
The bleeds in both stability benches are now 100 k. Across C_F and C_H they act below 1 to 2 MHz, far below every crossover, and the base current drops a few tens of mV.
