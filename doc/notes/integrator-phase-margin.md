# Differential phase margin below 60 degrees

## Seen
`signoff sim signoff/survey_pulse.toml stab_integrator --corner tt` with the ota at Cc = 1.18 pF, Rz about 590 ohm and an 80 um output nmos gave:

| configuration | unity-gain frequency | phase margin |
|---|---|---|
| integrate | 274 MHz | 58.3 deg |
| hold (steering and reset open) | 455 MHz | 50.3 deg |
| reset | 202 MHz | 52.3 deg |

The track-and-hold with the same ota gave 61.6 deg in track and 58.7 deg in hold (`stab_track_hold`, tt).

## Cause
Two poles sat close to the crossover. The fold node had only 50 uA through an 80 um cascode (0.6 mS into about 200 fF), and the output stage had 0.45 mA. In reset the ota also drives 4 pF of C_F through about 220 ohm of switches, so the second stage sees a nearly resistive load and the Miller pole splitting is weak.

## Fix
The cascodes now carry 100 uA through 30 um, the output stage 0.6 mA with a 100 um nmos, and the nulling resistor was raised until its zero sits below the reset crossover. The input pair is degenerated and Cc is 0.94 pF, which keeps the GBW near 310 MHz (see the slew rate note). At tt the integrator then gave about 73, 77 and 63 deg (integrate, hold, reset) and the track-and-hold about 79 and 86 deg (scratch copies of both benches that are not kept, then `signoff sim` at tt with pm_dm_deg = 63.2 and 78.8).
