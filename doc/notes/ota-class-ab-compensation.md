# Class-AB output and its Miller compensation

## Seen
The output stage is push-pull, with a floating class-AB control (one pmos and one nmos in parallel between the pmos gate A and the nmos gate B) biased from two replica stacks. The fold cascode delivers the signal into A only. With 0.35 mA per side and one Miller resistor, no value met both stability rows: about 1.2 k gave 60 deg in the integrator's reset configuration at fast_hot but 13.6 deg in the track-and-hold's hold configuration at slow_cold, and 740 ohm did the opposite (47 deg in the integrator reset at fast_hot). A capacitor between A and B, more floating-pair current and an extra load capacitor at the output did not help. The scratch runs were made with copies of the stability benches and a parameterised netlist, which are not kept.

## Cause
The floating pair carries only 20 uA, so B follows A through about 1.5 k and the nmos half adds little gm near the crossover. With a light load the Miller zero falls below the crossover and pushes it out to 400 to 650 MHz, where these poles cost the margin. Under the reset load (C_F behind the shorting switches) the output pole needs more gm than 0.35 mA gives at 105 C.

## Fix
The quiescent current is 0.6 mA per side (60 units against a replica of 3), and the Miller resistors are about 0.95 k. The ota takes 1.91 mA at tt, against 1.84 mA for the class-A ota it replaces. Every margin but one is met. The integrator's reset configuration at fast_hot gives 59.5 deg, and that configuration changes with the two-step reset.

## Runs
`signoff sim signoff/survey_pulse.toml BENCH --corner CORNER` on 2026-12-22:

| row | tt | slow_cold | fast_hot |
|---|---|---|---|
| stab_integrator_dm | 67.5 deg | 70.6 deg | 59.5 deg |
| stab_integrator_cm | 61.1 deg | 64.4 deg | 58.3 deg |
| stab_track_hold_dm | 76.1 deg | 66.4 deg | 70.2 deg |
| stab_track_hold_cm | 61.8 deg | 65.2 deg | 58.9 deg |
