# Track-and-hold settling slowed by the nulling-resistor zero

## Seen
After the flip the held output first slewed, then settled with a time constant near 1 ns, although the hold loop crosses at 400 to 570 MHz. With Rz about 870 ohm and Cc = 0.94 pF the output reached 0.05% only 8.0 ns after FLIP. Scratch transients, whose decks are not kept, showed it.

## Cause
The left-half-plane zero that Rz places near 200 MHz leaves a closed-loop pole close to it. The pair forms a slow doublet whose residue settles at the zero's time constant.

## Fix
Rz is a compromise. At tt, with Cc = 0.94 pF:

| Rz | integrator reset margin | settling to 0.05% |
|---|---|---|
| 490 ohm | 53.1 deg | 5.3 ns |
| 740 ohm | 63.3 deg | 7.2 ns |
| 870 ohm | 68.0 deg | 8.0 ns |

We use 740 ohm. It keeps the phase-margin rows and misses the 7 ns settling budget by about 0.2 ns.
