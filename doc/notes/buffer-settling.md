# Output buffer does not settle in 10 ns

## First version

A 0.86 V step (0.97 V to 1.83 V and back) through 50 ohm into the buffer with 5 pF left 25 mV of error 10 ns after the step at tt, against 0.2 mV needed. The unity-gain frequency was 64 MHz, the loop gain about 66 dB, and the output less the input drifted from 1.3 mV at 0.9 V to 27 mV at 1.9 V. The hv nmos input pair was the cause. Its tail node fell to 50 mV at the bottom of the range and the pair lost current there. A 1 kohm rppd in series with each Miller cap raised the margin to 79 deg but only brought the error to 19 mV (up) and 11 mV (down).

## Second version

The input pair is now lv pmos (30 um / 0.5 um), each device in its own n-well tied to the tail, so gate, source, drain and well stay within 0.8 V of each other during a step. Two hv pmos cascodes sit under the pair. Their common gate CG follows the tail through 15 kohm and a replica diode (M7), which holds the pair at about 0.3 V Vds over the whole input range. The cascodes feed an hv nmos mirror whose output G1 is the pull-down gate. The class-AB stage is the floating-pair type (M15, M16) with translinear replicas at 1/25 of the output devices, after the class-AB control idea in "The mixed analog/digital shaper of the LHCb preshower", section III.5 (Output buffer). Miller compensation is 0.6 pF from OUT to each output gate with about 2 kohm in series. A new FB pin (the inverting input) lets the stability bench open the loop.

Results with 5 pF, a 2.3 kohm source and 40 fF at IN, steps of 0.43 V with a 1 ns edge. The settling error is the output 10 ns after the start of the edge, less its value 38 ns after that edge.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| phase margin, worst of 0.95 / 1.4 / 1.85 V (deg) | 67.5 | 64.0 | 64.5 |
| unity-gain frequency, lowest (MHz) | 126 | 153 | 106 |
| loop gain at 1 kHz, lowest (dB) | 66.5 | 66.9 | 64.5 |
| output less input at 1.4 V (mV) | -4.9 | -3.5 | -6.2 |
| variation of output less input, 0.95 to 1.85 V (mV) | 0.33 | 0.21 | 0.69 |
| settling error, up steps 1.4 to 1.83 V and 0.97 to 1.4 V (mV) | 1.8 / 2.1 | -0.4 / -0.04 | 2.9 / 2.8 |
| settling error, down steps 1.83 to 1.4 V and 1.4 to 0.97 V (mV) | 1.5 / 1.8 | 2.5 / 2.4 | -0.2 / -0.5 |
| quiescent current (mA) | 0.91 | 0.80 | 0.99 |

The static accuracy and the phase margin are met. The buffer still misses the 0.2 mV settling target by a factor of about ten, and the loop gain is 3 to 5 dB short of 70 dB.

Two effects remain. First, the tail slews at 240 uA into 1.2 pF (0.2 V/ns), so a 0.43 V step spends about 2 ns slewing. Raising the tail to 400 uA starved the pair at the bottom of the range and cut the loop gain to 57 dB. Second, a slow tail of 1 to 3 mV with a time constant of a few ns is left after the step. It comes from the class-AB control, which needs several ns to restore the split between the output gates, and from the kick that the tail and GP swings put through Cgd into the PB and IB bias nodes. The floating-pair current trades the two directions against each other. At 40 uA the error was 0.2 mV up and 5.8 mV down at tt. At 120 uA it was 2.8 mV up and 0.1 mV down. We use 80 uA, which balances them. Decoupling PB with 1 pF helped the up step but not the down step.

A longer mirror (2 um) gave 75 dB of loop gain but put its pole near 200 MHz and dropped the margin to 28 deg. The wide pair (60 um) had the same effect through the cascode source nodes.

We think the next step is a folded-cascode first stage that drives both output gates (the full Monticelli arrangement), so that the class-AB split is held by the first stage and not by the floating pair alone. A bias for the class-AB sources that is kept apart from the tail mirror would also help.

The figures come from the stability bench (`signoff sim signoff/survey_pulse.toml stab_buffer --corner tt --out build/signoff/buffer/tt`, also at slow_cold and fast_hot). Settling, DC sweeps and quiescent current come from scratch decks of the netlisted schematic, which are not kept.
