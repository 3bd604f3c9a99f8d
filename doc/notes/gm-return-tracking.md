# gm return sources did not track the tail

## Seen
At slow_cold the gm's common-mode current was 86 uA short of its tail with the loop at its mid setting, and the loop could not reach a balance at either end (gm_balance bench before the fix: +86 uA at slow_cold, 0 at tt, -62 uA at fast_hot). In the whole channel this shortfall was integrated on C_F window after window until the gm collectors saturated (design review case C6).

## Cause
Three mirrors of the 20 uA reference disagreed over the corners. The tail was one 100 um device against a 2 um diode, which gave 1.39 mA instead of 1 mA at tt and 1.46 mA at slow_cold. The fixed return sources ran at another current density than their reference diode (3.4 against 5 uA/um), so their Vsg did not cancel. The reference copy that fed the pmos diode sat at 0.9 to 1.6 V of drain voltage against 0.5 V on the reference diode, an lv nmos above its rating at fast_hot.

## Fix
Every nmos of the reference is now a 2 um by 2 um unit finger (the tail is 50 of them). The return sources are 20 units of the reference pmos over 1/20 of its rppd, at the same current density, so their current is 20 times the reference in every corner. The reference copy is cascoded by an hv nmos biased from an hv diode stacked on the reference, so its drain sits at the reference diode's own voltage. The pedestal source is three units of the same pmos over 30 squares, degenerated like the rest.

| corner | balance before | balance after | common-mode offset after |
|---|---|---|---|
| tt | 0.3 uA | -0.9 uA | -9.0 mV |
| slow_cold | 86.0 uA | -0.8 uA | -10.8 mV |
| fast_hot | -62.5 uA | 1.9 uA | 18.7 mV |

The pedestal current is 61.0, 59.8 and 61.6 uA at the three corners, against 64 to 74 uA before.

## Runs
`signoff sim signoff/survey_pulse.toml gm_balance --corner CORNER` at tt, slow_cold and fast_hot on 2026-12-22, before and after the change. The crossings were run with a scratch deck of the gm alone that is not kept (ff, bcs, 3.0 V, 105 C: 5.4 uA; ss, bcs, 3.3 V, 27 C: 0.3 uA; ff, wcs, 3.3 V, 27 C: -0.9 uA; ss, wcs, 3.6 V, -40 C: -8.2 uA; ff, bcs, 3.0 V, -40 C: 6.4 uA), all inside the loop's range.
