# VREF runs away through the integrator reset

## Seen
In the first whole-channel function run at tt, half A's gain was right but half B's was half of it. The
waveforms showed VREF climbing from 1.88 V at 130 ns to 3.17 V at 430 ns, with the integrator output common
mode following it, so every pedestal drifted. With a 0 V ammeter in each block's VREF lead (transient of
300 ns), each integrator pushed 17 uA into VREF and every other block less than 20 nA.

## Cause
The reset switched each C_F output plate from the ota output to VREF. At the end of a window the output
common mode is not exactly VREF, so every reset moved C_F times that gap into VREF, 20 million times a second
from each integrator. VREF is a 9.5 kohm node, and the ota's common-mode reference is VREF itself, so the error
fed itself.

## Fix
In reset the two output plates are shorted to each other instead of to VREF. The ota offset is still stored
differentially on C_F, the plates' common charge is set again in every cycle, and no reset current reaches VREF.

## Run
Scratch transients of the whole channel at tt with the function stimulus (not committed).
