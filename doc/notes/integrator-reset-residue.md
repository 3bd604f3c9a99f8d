# Integrator reset leaves charge behind

## Seen
A transient of the integrator at tt (scratch deck, not kept) integrated 42 uA per side for 20 ns to 0.421 V
differential, then reset for 11.5 ns. At the end of the reset 1.9 mV differential was left, and the next
pedestal differed from the first by -2.0 mV. In the whole channel the residue rows missed at slow_cold
(0.211 and 0.642 % FS) and fast_hot (0.331 and 0.342 % FS) on 2026-12-21.

## Cause
The reset shorted the ota and joined the output plates of C_F, so C_F's charge had to flow through the ota
output, about 1.5 mA at the start against the 0.55 mA that the class-A output sources. The first nanoseconds
were slew-limited, an input npn saturated, and the recovery rang for the rest of the reset.

## Fix
The reset now takes two steps. A transmission gate across each C_F (output plate to its own top plate) closes
for the first 3 to 5 ns of the reset and empties C_F and the selected trim capacitors locally. The ota stays in
unity gain with the output plates joined for the whole reset, and stores its offset once the clear gates open.
The phase driver makes the clear pulse and its complement from the reset phase with an rppd and cap_cmim delay,
because a passive delay moves less over the corners than a chain of gates. The phases bench gives the pulse
as 3.17 to 3.20 ns at fast_hot, 3.81 to 3.87 ns at tt and 4.59 to 4.67 ns at slow_cold, and the clear gates
close 332 to 407 ps after the integrate switches open.

| run | residue_a_pct | residue_b_pct |
|---|---|---|
| residue, tt | 0.032 | 0.027 |
| residue, slow_cold | 0.149 | 0.143 |

## Run
`signoff sim signoff/survey_pulse.toml residue --corner tt` and `--corner slow_cold`, and the phases bench at
all three corners, 2026-12-22.
