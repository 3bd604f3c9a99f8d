# VREF too slow at power-up

## Seen
In the first whole-channel transient at tt (supply ramped from zero in 50 ns), VREF had reached only 0.40 V
after 46 ns, and the run stopped with "timestep too small" on the gm's input npn. The gm outputs follow VREF
through their common-mode loop, so the cascodes pulled the collectors to about 0.5 V while the bases sat at
1.7 V. The base-collector junctions were forward biased by more than 1 V.

## Cause
VREF was 20 uA into 95 kohm with 10 pF of decoupling, a time constant of about 1 us. The specification allows
1 us for the whole start-up, so VREF alone would have used it up.

## Fix
VREF is now 200 uA into 9.5 kohm with 2 pF, a time constant of about 19 ns. It reads 1.91 V at tt, 2.06 V at
slow_cold and 1.76 V at fast_hot (bias cell alone, operating point).

## Run
A scratch transient of the whole channel from a 50 ns supply ramp at tt (not committed).
