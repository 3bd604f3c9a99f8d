# Mux core layout

The mux core is drawn by layout/mux_core.tcl, a Magic script that `make layout` runs. It places the kit's
npn13G2 cell from sg13g2_pr.gds for the 384 unit transistors of the pairs and one Nx=4 npn13G2 from the
kit's KLayout PCell (layout/npn13G2_nx4.py) for the 96 dummies, because the kit's GDS holds no Nx=4 cell and
Magic's own npn generator writes GDS that the kit's DRC deck refuses. Both are read with `gds readonly true`.
The rppd segments and the hv pmos come from Magic's generators, the resistors with `bar 0`. Magic writes
rppd without EXTBlock (111/0), so layout/extblock.py adds it to every rppd cell before the GDS goes to
build/layout/mux_core.gds. `make layout-plot` draws the picture below.

![mux core layout](../mux_core_layout.png)

## Floorplan

The npn transistors sit in one array of 32 rows, 160.8 um wide and 227.5 um high, with the unit cells
abutted at a 6.7 um pitch and 7.11 um between rows. Each row holds one group: 24 units of QAP, QAN, QBP or
QBN, or six Nx=4 dummies of DAP, DAN, DBP or DBN, so every row has 24 emitters. A row carries three rails,
its bases and collectors on Metal1 a micron off the device bars and its emitters on a 0.6 um Metal2 rail.
The base and collector rails run left into vertical Metal3 trunks (FP, FN, AP, AN, BP, BN), and the emitter
rails run right into six more (EAP, EAN, EBP, EBN, XA, XB). VSS shields on Metal1 and Metal2 lie between
the rows, and VSS trunks between the collector trunks, the pair A base trunks, the pair B base trunks and
the two pairs' emitter trunks. A substrate tap along the bottom of the array carries VSS.

The R_E array lies under the npn array: 16 segments of 6 um x 92.1 um at a 7 um pitch, with one dummy
segment at each end shorted to VSS. Four Metal3 buses above the segments, with VSS shields between them,
join their top ends to the emitter trunks, and the TA and TB buses below join their bottom ends. The
compensation devices of each pair (MAP and MAN with RACP and RACN, MBP and MBN with RBCP and RBCN) stand right
of the emitter trunks, pair A level with the upper part of the array and pair B with the lower. Their drains
and gates reach the emitter trunks on Metal4. Each pmos has its own n-well guard ring, tied to AVDD.

| port | layer | place |
|---|---|---|
| AP, AN, BP, BN, FP, FN | Metal3 | trunks on the left of the npn array |
| TA, TB | Metal3 | buses under the R_E array |
| SA, SB | Metal2 | centre tap under each R_C pair |
| AVDD | Metal3 | strap right of both compensation blocks |
| VSS | Metal1 | substrate tap under the npn array |

## Matching and crosstalk

The row order is mirrored about the middle of the array, so each group's centroid falls on the array's
centre, and a linear gradient in either direction cancels between P and N and between A and B. From the
middle upwards the rows are QAP QBP QAN QBN DAP DBP DAN DBN QAN QBN QAP QBP DAN DBN DAP DBP, and the lower
half is its mirror image. The 16 R_E segments run AP AN BP BN AN AP BN BP and then the same in reverse,
which again puts the four segments of each side on one centroid. The dummy segments keep the outer active
segments from sitting at the edge of the array.

The dummies only cancel the feedthrough of a deselected pair if the wiring couples each input and each
emitter equally to FP and FN. That took four changes to the first layout, which are described in the note
"Mux core rail coupling and crosstalk". The one that an experienced eye would not expect is the pair of
fold node copies beside each emitter trunk: about 18 fF between each unit's emitter and its own collector
bar lies inside the kit's cell, and the copies balance it with the same coupling to the other fold node.

## Results

The figures come from `signoff run signoff/mux_core.toml` on 2026-12-22, with the bench
benches/mux_core_gain.sp. The bench holds the fold nodes at 2.02 V, drives both tails from a copy of the
mux's tail mirror (0.72 mA each) and both R_C centres with 20 uA, and reads each pair's differential
transconductance at 1 MHz.

| check | figure |
|---|---|
| DRC, kit KLayout decks (main and maximal) | 0 errors |
| LVS | match |
| area_um2 | 76169 (223.0 um x 341.5 um) |
| wiring_fF | 3923 |
| gm_match, tt / slow_cold / fast_hot | 9.3e-6 / 1.1e-5 / 7.6e-6 % against at most 0.5 % |
| pair transconductance, tt / slow_cold / fast_hot | 0.885 / 0.822 / 0.952 mS, A and B alike |
| planted fault narrow_re | caught by LVS: W=24 um in the schematic, 23.4 um in the layout |

The extraction holds wire capacitance only, so at 1 MHz both pairs are equal to within the simulator's
tolerance, and gm_match watches for a drawn difference between them. The same deck on a copy of an earlier
extraction with one EAP segment at 5.4 um wide gave 1.25 % at tt (deck and copy not kept).

With the extracted core in the whole channel's configuration, `signoff sim signoff/survey_pulse.toml
crosstalk` gave crosstalk_a and crosstalk_b of 0.0085 % and 0.0101 % of FS at tt, 0.0110 % and 0.0129 % at
slow_cold and 0.0070 % and 0.0083 % at fast_hot, against the specification's 0.1 %.

Magic puts the body capacitance of each rppd segment, about 57 fF to the substrate, on a node of its own
that touches neither end of the segment. That part of wiring_fF is therefore not seen by the emitter and
tail nodes in simulation.

## Failures met on the way

The first GDS had EXTBlock only over the rppd heads, because layout/extblock.py grew the GatPoly shapes, and
in Magic's rppd the body is on PolyRes (128/0) alone. `signoff extract` then found no resistor at all ("the
resistor at (20.9,-58.475) has no EXTBlock"). The script now grows GatPoly and PolyRes together.

Magic's hv pmos generator with vias on the gate and over the full source and drain strips drew Metal2 0.1 um
apart at the ends of the strips (six M2.b errors in the kit's main deck). The pmos is now generated with
80 % via coverage on the source and drain, which leaves room for the gate's Metal2.

The first layout missed the crosstalk rows by a factor of four to six. The note "Mux core rail coupling
and crosstalk" gives the cause and the fix.
