# PTAT loop ringing without a lead zero

## Seen
With the PTAT ota on 40 uA, a 52 x 3 um pair, a 26 x 6 um mirror and CC1 cut from 2.3 pF to about 0.4 pF (16 x
16 um), the bias bench's step into Q2's emitter gave 81 % overshoot on PG, the CTAT step 41 %, and no output
settled within 0.05 % before 2.3 us. The open-loop AC put the PTAT loop at 15.2 MHz with about 1 deg of phase
margin. A second variant at tt, with a start-up kick of 10 uA (MNSL and MNS 4 um wide), settled at slow_cold in
223 ns against 197 ns with the 2.5 uA kick.

## Cause
Past 10 MHz the PTAT loop meets three poles of its own: Q2's emitter (about 8 kohm into the pair's 0.5 pF), the
ota's nmos mirror and the PG line with every PTAT copy on it. A smaller capacitor alone moves the crossover into
them. The larger kick keeps ST high for longer and pulls harder on PG while the ota is still slewing.

## Fix
MPP and MNP carry 4 I_P, which lifts the PG pole, and each compensation capacitor (0.85 pF) sits behind a 10 kohm
rppd whose zero lies near the crossover. The loops now cross at 18.3 and 13.8 MHz with 63 and 70 deg at tt, and
the step overshoot stays at or below 5.5 % at every corner and crossing. The kick stays at 2.5 uA.

## Run
Scratch copies of the deck that `signoff sim signoff/survey_pulse.toml bias --corner tt` writes, with the device
edits above in its netlist and the open-loop AC described in the note on the bandgap VREF (Results); the kick
variant at `--corner slow_cold`.
