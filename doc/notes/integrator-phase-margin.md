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
In hold the feedback factor is close to one and the load is only the held track-and-hold's switch, so the loop crosses near the output pole. In reset the ota drives 4 pF of C_F through about 220 ohm of switches.

## Fix
Not fixed yet. Candidates are a larger Miller capacitor with a larger nulling resistor for hold, and more output-stage current for reset.
