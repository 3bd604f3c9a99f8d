# gm return sources did not track the tail

## Seen
At slow_cold the gm's common-mode current was 86 uA short of its tail with the loop at its mid setting, and the loop could not reach a balance at either end (gm_balance bench before the fix: +86 uA at slow_cold, 0 at tt, -62 uA at fast_hot). In the whole channel this shortfall was integrated on C_F window after window until the gm collectors saturated (design review case C6).

## Cause
Three mirrors of the 20 uA reference disagreed over the corners. The tail was one 100 um device against a 2 um diode, which gave 1.39 mA instead of 1 mA at tt and 1.46 mA at slow_cold. The fixed return sources ran at another current density than their reference diode (3.4 against 5 uA/um), so their Vsg did not cancel. The reference copy that fed the pmos diode sat at 0.9 to 1.6 V of drain voltage against 0.5 V on the reference diode, an lv nmos above its rating at fast_hot.

## Fix
Every nmos of the reference is now a 2 um by 2 um unit finger (the tail is 50 of them). The return sources are 20 units of the reference pmos over 1/20 of its rppd, less 1.4% to leave room for the pedestal's own common mode, at the same current density, so their current follows the reference in every corner. The reference copy is cascoded by an hv nmos biased from an hv diode stacked on the reference, so its drain sits at the reference diode's own voltage. The pedestal source is 13 quarter units of the same pmos at the same current density over 27.7 squares, degenerated like the rest, and gives 65 uA, which puts the idle pedestal at -0.81 V at trim code 3 and near -0.85 V at the trimmed gain (code 2) at tt.

| corner | balance before | balance after | common-mode offset after |
|---|---|---|---|
| tt | 0.3 uA | -0.2 uA | -2 mV |
| slow_cold | 86.0 uA | 0.0 uA | 0 mV |
| fast_hot | -62.5 uA | 2.4 uA | 24 mV |

The pedestal current is 67.2, 66.0 and 67.8 uA at the three corners, against 64 to 74 uA before. The loop moves 72 to 100 uA per volt of output common mode and stays linear to about 0.7 V either way.

## Runs
`signoff sim signoff/survey_pulse.toml gm_balance --corner CORNER` at tt, slow_cold and fast_hot on 2026-12-22, before and after the change. The idle pedestal is from the offset bench at tt without mismatch (`--samples 0`): ped_a -0.809 V, ped_b -0.811 V. The crossings were run with a scratch deck of the gm alone that is not kept: ff, bcs, 3.0 V, 105 C gives 3.6 uA; ss, bcs, 3.3 V, 27 C -1.4 uA; ff, wcs, 3.3 V, 27 C -2.4 uA; ss, wcs, 3.6 V, -40 C -9.6 uA; ff, bcs, 3.0 V, -40 C 4.8 uA, all well inside the loop's range. These were run with the 70 uA pedestal source that preceded the final 65 uA one, which moves each balance by about 2 uA.
