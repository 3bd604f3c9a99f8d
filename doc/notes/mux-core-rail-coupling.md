# Mux core rail coupling and crosstalk

## Seen
With the first drawn core in every whole-channel bench, `signoff sim signoff/survey_pulse.toml crosstalk
--corner tt` gave 0.35 % of FS for crosstalk_a and 0.61 % for crosstalk_b, against the specification's 0.1 %
and against 0.0007 % on the schematic with estimated wire loads. The held sample hardly moved (under 4 uV at
32.5 ns), but the output took a spike of 7 to 12 mV one to two nanoseconds after the step.

## Cause
The dummies cancel the base-collector capacitance of a deselected pair only where the wiring adds nothing of
its own, and the first layout added three things:

- Each pair group had four rows and each dummy group two, so a base rail met its pair's collector rail along
  twice the length that it met the crossed one (AP to FN 19.9 fF, AP to FP 8.2 fF).
- The AP trunk ran beside the FN trunk.
- A step on a deselected pair moves its two emitters about 0.1 V apart through the base-emitter
  capacitance, and each emitter couples into its own fold node only (EAP to FN 28.5 fF, to FP 0.2 fF). The
  dummies cannot answer this, since their emitters are one net (XA, XB) that moves in common mode. About
  18 fF of it lies inside the kit's npn13G2 cell, between the emitter and the collector bar.

## Fix
The dummies now take as many rows as the pairs (four rows of six Nx=4 a group). VSS shields run between the
rows and between the collector trunks and each pair's base trunks. The base and collector rails sit a
micron off the device bars, and the emitter rail is 0.6 um wide between the devices. For the part inside
the cell, a copy of the other fold node runs for 123 um beside each emitter trunk, 0.3 um off. The copies
brought the emitters of one pair into reach of the other pair's, so VSS trunks and shields now separate the
emitter trunks and buses as well.

Each step was extracted with `signoff extract signoff/mux_core.toml mux_core` and run through the crosstalk
bench at tt on 2026-12-22:

| layout | AP to FP / FN | EAP to FP / FN | crosstalk_a / _b |
|---|---|---|---|
| first | 8.2 / 19.9 fF | 0.2 / 28.5 fF | 0.35 / 0.61 % |
| dummy rows as many as pair rows, row and trunk shields | 10.2 / 10.1 fF | 0.2 / 28.5 fF | 0.23 / 0.22 % |
| rails off the device bars, narrow emitter rail | 6.4 / 6.3 fF | 0.3 / 18.2 fF | 0.13 / 0.12 % |
| fold node copies beside the emitter trunks | 6.4 / 6.3 fF | 18.7 / 18.7 fF | 0.028 / 0.017 % |
| emitter trunks and rows shielded from each other | 6.4 / 6.3 fF | 18.9 / 18.8 fF | 0.0085 / 0.0101 % |

The last layout also gave 0.0110 / 0.0129 % at slow_cold and 0.0070 / 0.0083 % at fast_hot.
