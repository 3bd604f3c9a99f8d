# Output buffer rang in its first version

The first buffer settled a 0.86 V step into 5 pF with 150 mV of overshoot and ringing at about 200 MHz, and its loop gain showed 10 to 30 deg of phase margin (scratch runs of the closed-loop response whose decks are not kept, loop gain taken as H / (1 - H)). The Miller capacitors had been drawn as 8 um x 8 um cap_cmim, which is about 0.1 pF and not the 0.5 pF intended, because the MIM density is near 1.5 fF/um2.

Both capacitors are now 22 um x 22 um (about 0.7 pF each). The margin is 62.6 deg at tt, 62.6 deg at slow_cold and 62.8 deg at fast_hot (`signoff sim signoff/survey_pulse.toml stab_buffer`). The unity-gain frequency dropped to 64 MHz, which is too slow for the 10 ns settling target. With about 1 kohm in series with each cap the margin is 79.8 deg at tt, 84.0 deg at slow_cold and 75.7 deg at fast_hot, from the same bench.

An earlier version with an lv pmos input pair put more than 1.5 V across the pair at the top of the input range, because the nmos pull-down gate sits near 0.8 V. The pair was then changed to hv nmos, which ran out of tail headroom (see the note on buffer settling). The present pair is lv pmos with each device in a well tied to the tail and hv cascodes below it, so it never sees more than 0.8 V.
