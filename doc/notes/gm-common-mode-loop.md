# gm common-mode loop

The gm holds its output common mode at VREF with a loop of its own. The sense resistors XRCM1 and XRCM2 average the
outputs at CMS, the degenerated nmos pair MA and MB compares CMS with VREF, and VCMG sets the pmos return sources
MP1 and MP2. In the integrate phase the loop closes through the steering switches, the virtual ground and C_F of
the integrating half, whose output plate the ota holds, so C_F is the loop's main capacitance. Until now no bench
covered this loop, and the stability bench stood in for the gm node with 100 fF (design review, case C7).

## Sense pins
As in the ota ("The CMFB loop cannot be opened at the ota pins"), the sense resistors now hang on pins of their own,
so that a break at the gm's output pins opens the loop. The pins are at the end of the port list.

| port | direction | use |
|---|---|---|
| SENSE_P | input | top of XRCM1, tied to OUTP one level up |
| SENSE_N | input | top of XRCM2, tied to OUTN one level up |

The channel, gm_balance and the noise bench tie them to the outputs. gm_balance at tt printed
cm_error_mv = -2.108 with a balance of -0.20 uA, a pedestal of 67.2 uA and 95.7 uA/V, as before the change.

## Bench
Configuration 4 of stab_integrator replaces the stand-in with the real gm, selected by `gm_loop`. The gm takes
20 uA into IB, VREF from the bench and its inputs at 1.7 V through 25 ohm each. Each output carries the channel's
120 fF wire estimate and the idle half's two open steering switches, and it is steered into the integrator
network in the integrate phase, with the ota, the bleeds and the track-and-hold load of the other configurations
and the ota loop closed. The break is a Tian injection at the gm output pins with the sense pins on the integrator
side, run in common mode only. The gm's differential current, mostly its pedestal, has no DC path through an
integrator and would rail the ota, so the bench returns it from one output to the other at DC only. A voltage
copy of half the difference of the two output currents drives that return through a low-pass filter, whose
capacitor is raised to 1 F before the ac runs. The ramp and nodesets cover the gm's internal nodes, its output
pins, IB and the inputs. The configuration's margin enters pm_cm_deg.

## Results
Figures from `signoff sim signoff/survey_pulse.toml stab_integrator --corner CORNER` on 2026-12-22. Margins are in
degrees, differential / common mode for the ota's loops.

| corner | gm loop crossover | gm loop margin | integrate | hold | reset | pm_dm_deg | pm_cm_deg |
|---|---|---|---|---|---|---|---|
| tt | 2.50 MHz | 99.9 | 74.3 / 61.1 | 78.2 / 62.7 | 77.6 / 62.3 | 74.3 | 61.1 |
| slow_cold | 2.05 MHz | 106.0 | 77.5 / 64.4 | 70.6 / 65.9 | 87.8 / 65.5 | 70.6 | 64.4 |
| fast_hot | 2.86 MHz | 98.9 | 68.4 / 58.3 | 76.9 / 59.8 | 68.2 / 59.4 | 68.2 | 58.3 |

The gm loop crosses at 2 to 3 MHz with close to 100 deg of margin at every corner, so the gm needs no change and
pm_cm_deg is still set by the ota's loop in integrate. The bench's 100 k bleeds put the loop's low pole near 400
kHz, where the channel's loop integrates down to DC; without them the margin would be about 10 deg lower, still
near 90 deg. The gm configuration moved from its ramp's end to its operating point by 0.28, 0.34 and 0.22 mV at tt,
slow_cold and fast_hot, and the ops converged without the transient fallback. The first three configurations print
the margins they printed before the change, to within 0.001 deg; the ramps now start from zero ("Stability ramps
started from the previous configuration").

The bench takes 2.5 to 4 minutes per corner on a shared machine, against about 2 minutes before.
