# Narrow CMFB pair moved the output common mode

## Seen
To lower the common-mode crossover we first made the CMFB pair 2.5 um wide and 2 um long. The common-mode margin rose to 61 deg at tt, but the ota output common mode in unity feedback settled at 1.953 V instead of 1.9 V (build/work/integrator2/opchk2.sp, tt).

## Cause
The pair's larger Vgs left its tail node at 0.37 V, so the 100 uA tail sink lost current. The pair side that feeds the fold diode still has to carry 50 uA, so the difference appears as an offset of the pair.

## Fix
The pair is 5 um wide and 2 um long. The tail node sits at 0.54 V and the output common mode at 1.92 V at tt. The common-mode margins are 55.1 deg (integrator) and 56.9 deg (track-and-hold) at tt.
