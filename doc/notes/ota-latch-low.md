# OTA latches with its outputs at ground

## Seen
The first ota, with its inputs tied to its outputs for DC (the reset and auto-zero configuration), settled at an operating point with both outputs, both inputs and the tail node at 0 V. The input pair was off and the supply current was normal. It showed in a scratch AC run of the ota alone, whose deck is not kept.

## Cause
Each fold node had a fixed pmos source of 100 uA and only 50 uA of it under CMFB, while the first-stage sinks took 50 uA. With the input pair off, the fixed part alone pulled the first-stage outputs high, so the output nmos held the outputs low. The CMFB could only remove its own 50 uA, so it could not leave that state.

## Fix
All of the fold current now comes from the CMFB diode (6 times the 25 uA of one CMFB branch). A low output turns the CMFB pair off, the fold current falls below the sinks, and the first-stage outputs fall, so the outputs rise again. The same AC run then found the intended point (outputs at 1.91 V, fold nodes near 2.2 V).
