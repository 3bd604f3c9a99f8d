# The CMFB loop cannot be opened at the ota pins

## Seen
The common-mode run of benches/stab_integrator.sp (Tian injection at the ota outputs, both sides in phase) gave a loop gain that never crossed 0 dB, so no phase margin could be measured.

## Cause
The CMFB sense resistors sit inside the ota cell on its own output nodes. A break at the output pins opens only the outer common-mode path through C_F and the switches, which the input pair rejects. The CMFB loop itself stays closed on the driver side.

## Fix
Not fixed yet. The CMFB loop needs a break inside the ota, which needs either a sense port on the cell or a bench-only way into it. Until then the common-mode figure of the benches covers only the outer loop.
