# Offset of the halves: breakdown by block

## Seen
With the 96-instance mux, the new reset and the class-AB ota, the offset bench still gave 23 to 33 mV at 3 sigma at tt against 15 mV (30 samples with the earlier ota, then 10 samples with the new one). The mux alone gives 3.9 mV at 3 sigma (make mux-offset), so most of the spread comes from elsewhere.

## Breakdown
`tclsh benches/offset_breakdown.tcl 10 4` runs the offset bench's mismatch samples once with every device drawn and once more for each block with that block's kit devices held nominal (mm_ok=0). The kit still draws the held devices' random numbers, so every other device gets the same draw in both runs, and the difference of the two runs, sample by sample, is the block's share. The first pass used 10 samples a block and the offset bench as it then was, which read half A's period 2 and half B's period 3, while the channel was still starting. It was stopped after three blocks, when the reading was moved.

| block held nominal | devices | 3 sigma with the block nominal | share of the block, 3 sigma |
|---|---|---|---|
| none | | 32.9 mV | |
| gm | 67 | 25.3 mV | 37.1 mV |
| ota (four instances) | 53 per ota | 2.7 mV | 34.4 mV |
| switches (every tgate) | 2 per tgate | 23.6 mV | 31.0 mV |

The shares add to far more than the total and the ota alone takes almost all of it, so the early reading was measuring a start-up transient whose course the mismatch of the otas (and through them the gm and switches) changes. A run of the nominal channel over 28 periods showed the idle pedestals still moving by 5.5 mV between half A's period 2 and half B's period 3, and settled within 0.2 mV from period 6 on.

## Fix
The offset, function, residue, trim-search and linearity benches now read from period 6 on, after the start-up that the stress bench measures (0.21 us from the supply at tt), and the offset is half B's period 7 against the mean of half A's periods 6 and 8, so a linear drift cancels. The 30-sample figures at tt and slow_cold are in the README's results table. The breakdown of every block with 30 samples on the new reading has not been run.

## Later finding
The shares above rest on the kit keeping every other device's random draw when one block is held nominal. That
does not hold: in the runs of the note on the output buffer's input range, a mux deck with only its capacitors held
nominal, which play no part in a DC sweep, gave a different gain difference for every seed. So the shares in the
table are not paired differences, and only the totals of each run stand.

## Runs
The breakdown above, 2026-12-22, on the commit that merged the new ota; a scratch copy of the offset deck that printed 28 idle periods of the nominal channel at tt (not kept).
