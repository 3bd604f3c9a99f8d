# gm return sources too weak, virtual ground sinks

## Seen
In the residue run at tt, half B's pedestal drifted from -0.77 V to -0.48 V over the five periods after its
full-scale pulse (residue_b 8.2% of FS). The waveforms showed the common mode of the gm outputs falling by
about 0.3 V in every integration window and recovering only at the start of the next window, when the
steering met an ota still shorted by its reset. It sank to 0.95 V, where the gm collectors saturated.

## Cause
The fixed part of the pmos return sources delivered less than the npn tail took. With the gm outputs held at
1.9 V, the gm sank 189 uA of common-mode current at the nominal loop setting and still 104 uA with the loop
driven to its full sourcing end, so the common-mode loop had no setting that balanced the node.

## Fix
The fixed sources are wider (140 um) with less degeneration (17 um of rppd), which puts the balance in the middle
of the loop's range: 1 uA net at the nominal setting, +86 uA and -133 uA at its two ends (gm alone at tt, outputs
held at 1.9 V, VREF moved to 2.6 V and 1.2 V to drive the loop to its ends).

## Run
Scratch DC runs of the gm alone at tt, and a scratch transient of the residue stimulus (not committed).
