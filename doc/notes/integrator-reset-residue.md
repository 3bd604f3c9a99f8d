# Integrator reset leaves about 2 mV

## Seen
A scratch transient at tt, whose deck is not kept, integrated 42 uA per side for 20 ns to 0.421 V differential, then reset for 11.5 ns. At the end of the reset 1.9 mV differential was left, and the next pedestal differed from the first by -2.0 mV.

## Cause
At the start of the reset C_F discharges through about 220 ohm per side, which asks for about 1 mA from the ota output. The output stage sources only 0.6 mA, so the first nanoseconds are slew-limited, and the recovery then rings with a period of about 8 ns while the output common mode wanders by 40 mV.

## Fix
Not fixed. Candidates are a class-AB output stage or a reset that first shorts C_F before the offset-storing phase, which needs another phase from the phase driver.
