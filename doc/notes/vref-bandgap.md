# VREF from a bandgap that does not follow the rppd sheet

VREF used to be 200 uA copied from IBIAS into 9.5 kohm of rppd, so it moved with the sheet resistance (design
review, case E4). The bias cell now makes it from two pnpMPA loops, and only resistor ratios and V_EB set it.

## Design

The PTAT loop runs 10 uA through Q1 (one pnpMPA unit) and through Q2 (eight units) in series with R1. The PTAT
ota compares the two emitters and drives MNP, which pulls the PTAT diode MPP, so the two pmos sources carry
I_P = V_T ln 8 / R1. MPP is four times MPA and carries 4 I_P, because the gate line PG also holds every PTAT copy
(about 120 um2 of gate) and a diode of one I_P put its pole near 17 MHz. MNP is a common-source device, so the
ota output sits one nmos Vgs above VSS (0.73 V at tt). The CTAT loop is built the same way: the CTAT ota compares
node F with Q1's emitter and drives MNC into the CTAT diode MPC (4 I_C), whose quarter copy MPF feeds R3, so
I_C = V_EB / R3.

Both loops use a common-source nmos rather than a follower into R3. A follower would need its gate near 1.8 to
2.0 V at ss, -40 C, 3.0 V, above what a one-stage pmos-input ota reaches. With the common-source stage the ota
output stays at or below 1.41 V (slow_cold), and no second stage is needed. MNC carries a 5 kohm source resistor
at 4 I_C, which keeps the gain past the CTAT ota near 2 against the 78 kohm of R3.

Every output must settle within 0.05 % long before the channel reads its first figures at 327 ns, so both loops
cross unity gain at 11 to 20 MHz. The PTAT ota runs on 60 uA and the CTAT ota on 40 uA, which sets the gm and
lets the ota outputs slew up from zero in a few ns. The PTAT pair is 52 x 3 um and its nmos mirror 26 x 6 um,
the same 156 um2 as before at four times the W/L. Each compensation capacitor (0.85 pF) sits behind a 10 kohm
rppd (RZ1, RZ2), whose zero near the crossover gives back the phase of the emitter, mirror and gate-line poles.
Without the zero the PTAT loop at 15 MHz had no phase margin left.

VREF is R4 (9.5 kohm rppd) times 6.9 I_P + 13.2 I_C, from pmos copies on both mirror gates, with an 18 x 18 um MIM
capacitor (0.5 pF, 5 ns with R4). The widths of the two copies set the zero temperature coefficient near 27 C.
IB_GM is 2 I_P, so the gm's tail, its return sources and its cascode bias follow V_T / R and r_e keeps its ratio
to R_E over temperature. IB_PED is a copy of IBIAS (flat), which feeds only the gm's pedestal, so the pedestal
does not grow with the PTAT tail. The other blocks keep their IBIAS copies.

| output | at 27 C | temperature behaviour |
|---|---|---|
| VREF | 1.91 V | 1.903 to 1.908 V from -40 to 105 C and 3.0 to 3.6 V (tt) |
| IB_GM | 20 uA | 2 I_P, proportional to V_T / R: 15.8 uA at -40 C, 24.7 uA at 105 C (tt) |
| IB_PED, IB_INTA ... IB_BUFN | 20 uA | copies of IBIAS |

## Results

Every figure comes from the testbench benches/bias.sp through
`signoff sim signoff/survey_pulse.toml bias --corner CORNER`, and at the ends of the supply and temperature
ranges with `--at temp=-40,105 --at vdd=3.0,3.6`, on the schematic, 2026-12-24. The testbench ramps AVDD from 0 in
20 ns with 20 uA into IBIAS and loads every output with an hv nmos diode. A settling time runs from the start of
the ramp until the output stays within 0.05 % of its value at 2.9 us. The overshoot columns come from 0.5 uA
current steps into Q2's emitter and into F after the loops have settled, each read on the loop's mirror gate.

| corner | VREF (V) | IB_GM (uA) | VREF settled (ns) | IB_GM settled (ns) | PTAT overshoot | CTAT overshoot |
|---|---|---|---|---|---|---|
| tt | 1.9079 | 20.03 | 125 | 132 | 1.2 % | 0 % |
| slow_cold | 1.8996 | 14.38 | 167 | 174 | 0.5 % | 0 % |
| fast_hot | 1.9095 | 27.48 | 134 | 147 | 2.5 % | 1.1 % |

Over the twelve crossings of tt, slow_cold's and fast_hot's transistors and passives with -40 and 105 C and 3.0
and 3.6 V, VREF runs from 1.8996 to 1.9096 V (the row vref), and every output settles within 175 ns.

The loops' open-loop AC, the mismatch spread and the noise were run on the variant of this cell that the note on
the bandgap bias variant keeps as a patch, which had two more pmos copies on PG and PC (IP_MUX and IZ_GM): the PTAT
loop crossed unity at 15.8 to 20.3 MHz with 61.7 to 63.7 deg, the CTAT loop at 11.3 to 16.5 MHz with 66.5 to
71.8 deg (tt, slow_cold, fast_hot); 30 mismatch samples gave VREF a sigma of 19.2 mV at tt and 19.9 mV at
slow_cold (3 sigma 58 and 60 mV); VREF's noise from 1 kHz to 1 GHz was 1.72 mV rms at tt. These were not run again
on this cell. The kit's pnpMPA carries no mismatch; a 1 % error in the Q2 to Q1 area ratio moves Delta V_EB by
V_T times 0.01 (0.26 mV), about 3 mV at VREF.

## What failed on the way

- The first start-up kick (5 uA) was close to the coldest I_P, and VREF took 1.7 us to settle at slow_cold.
  The note on the slow VREF start-up at slow_cold has the details.
- The .noise analysis solves its own operating point and found no convergence from zero. The deck gives
  `.nodeset` values for VREF, both mirror gates, both ota outputs and the emitters.
- Pmos mirror devices of 8 x 4 um instead of 4 x 2 um lowered the VREF sigma at tt only from 24.6 to 22.9 mV
  and cost 20 deg of phase margin, so the mirrors stayed at 4 x 2 um (the note on the VREF mismatch spread).
- The first faster PTAT loop, with 1 pF and no zero resistor, rang with 81 % overshoot (the note on the PTAT
  loop ringing without a lead zero).
- A start-up kick of 10 uA instead of 2.5 uA slowed the settling at slow_cold from 197 to 223 ns, so the kick
  stayed at 2.5 uA (same note).
- The faster loops and the 0.5 pF on VREF raised VREF's noise from 1.24 to 1.72 mV rms at tt on the variant's
  cell (1 kHz to 1 GHz).

## Not run

The loops' AC, the mismatch samples and the noise of this cell (figures above are the variant's). The noise row's
estimate (benches/noise.sp) takes an ideal VREF and ideal bias currents: with this cell in that deck no operating
point was found at slow_cold, neither from zero nor from the end of a supply ramp (signoff/pending,
ideal_bias_benches).
