# Slow VREF start-up at slow_cold

## Seen
With the first start-up, VREF sat near 1.79 V for about 1 us after the supply ramp and settled to 1 % only
1.69 us after AVDD reached 95 % (2.02 us at slow_cold_high). At tt it took 0.98 us.

## Cause
The kick drew about 5 uA from the PTAT diode, and the start-up turned it off only once a fifth of MNP's current
beat a 0.3 uA pull-up. At slow_cold I_P is only 7.2 uA, so with the kick on MNP needed about 2 uA, its fifth was
barely above the pull-up, and ST hung halfway. The PTAT ota also saw only about 14 mV between the emitters and
charged its 2.3 pF slowly.

## Fix
MNSL now limits the kick to about 2.5 uA, below the coldest I_P, and MNST is a full copy of MNP. VREF settles in
559 ns at slow_cold, 428 ns at tt and 386 ns at fast_hot.

## Run
`signoff sim signoff/survey_pulse.toml bias --corner slow_cold` and
`signoff sim benches/crossings.toml bias --corner slow_cold_high`.
