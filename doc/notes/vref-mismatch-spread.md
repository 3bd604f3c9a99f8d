# VREF mismatch spread larger than the window

## Seen
Over 30 mismatch samples VREF had a sigma of 24.6 mV at tt and 24.9 mV at slow_cold, so 3 sigma (74 and 75 mV)
is larger than the 3 % window (57 mV). Every sample stayed inside the window. With the PTAT ota's four
devices at mm_ok=0 (a scratch edit of the built netlist), the sigma at tt fell to 19.6 mV.

## Cause
The PTAT ota's offset reaches VREF about 11.7 times and accounts for about 15 mV of sigma even with 156 um2 input
and mirror devices. The remaining 19.6 mV is outside that ota, most likely in the CTAT side: the CTAT ota's small
pair (2 x 10 um), the 4 x 2 um CTAT mirror and VREF's copies, and the R3 to R4 ratio. Larger pmos mirrors
(8 x 4 um) gave 22.9 mV and cut the phase margin to about 40 deg.

## Fix
Partly mended. With the PTAT and CTAT diodes (MPP, MPC) at four times their old area for the faster loops, the
sigma fell to 19.2 mV at tt and 19.9 mV at slow_cold (3 sigma 58 and 60 mV), still a little above the window.
The next steps are a larger Delta V_EB (24 or more Q2 units) to cut the PTAT ota's gain to VREF, and a breakdown
of the remaining spread with mm_ok per device.

## Run
`signoff sim signoff/survey_pulse.toml bias --corner tt --samples 30` and the same at `--corner slow_cold`, for the
old cell and again (with `-j 2`) for the faster loops.
