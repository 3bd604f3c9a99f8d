# Gain with the die's trim code held: lost at 105 C and low supply on slow transistors

## Seen
A chip trims GAIN_TRIM once, at 27 C and 3.3 V, and keeps that code. The function bench now does the same
(`trimmed.tcl function die`), and the row function_supply_temperature reads it at each end of the supply and
temperature ranges with every corner's transistors and passives. DVDD is 1.08 V with AVDD at 3.0 V and 1.32 V
with 3.6 V. Worst half's gain error against 0.1 V/pC of the charge in the sample's own period:

| transistors and passives, die code | -40 C, 3.0 V | -40 C, 3.6 V | 105 C, 3.0 V | 105 C, 3.6 V |
|---|---|---|---|---|
| tt, code 2 | 8.18 % | 9.77 % | 8.21 % | 4.95 % |
| ss with wcs, code 0 | 0.55 % | 6.85 % | **17.64 %** | 7.95 % |
| ff with bcs, code 5 | 9.91 % | 9.75 % | 5.36 % | 4.83 % |

The gain is high in the cold and low in the heat, and falls further at 3.0 V. On slow transistors at 105 C and
3.0 V both halves give 0.082 V/pC, and code 0 is already the end of the bank, so no code recovers it. Three more
crossings sit within 0.3 points of the limit. The earlier rows missed all of this, because each run searched its
own code at its own temperature and supply, and the sign-off corners pair slow transistors with the cold.

## Cause
The function deck of the ss, 105 C crossings was run again with the inner nodes saved, at 3.0 and 3.6 V:

| read on ss at 105 C | 3.0 V | 3.6 V | ratio |
|---|---|---|---|
| output step of the 8.5 pC pulse | 0.700 V | 0.783 V | 0.895 |
| track-and-hold A's held step | 0.347 V | 0.389 V | 0.894 |
| integrator A's step (pulse less idle, 1 ns before its window ends) | 0.351 V | 0.379 V | 0.925 |
| integrator A's idle output (the pedestal current alone) | -0.352 V | -0.403 V | 0.873 |
| mux differential step over track-and-hold step | 2.007 | 2.004 | |
| VREF | 2.104 V | 2.132 V | |
| GP during the pulse | 2.090 V | 2.209 V | |

The mux keeps its gain of 2, so the loss is in the integrator and the track-and-hold. The idle step loses even
more than the pulse: the pedestal is a constant current from AVDD, and at 3.0 V its pmos source (MB5, degenerated
by RPD) has about 0.9 V between AVDD and GP, 0.5 V of it across RPD, so MB5 is out of saturation (0.385 V against
a saturation voltage of 0.471 V in the gm_balance deck's operating point at that crossing). The gm's return
sources sit on the same 0.9 V. The note on the gm return sources at low supply traces both causes: the return and
pedestal sources leave saturation, and the ota's input cascode gate stops near AVDD, which starves the
track-and-hold's ota. The reference follows the rppd sheet and the temperature, so GP and the integrator outputs
sit highest where the supply is lowest on slow passives at 105 C. From 27 to 105 C the gain also falls at 3.6 V
(tt: 9.8 % high at -40 C, 5.0 % low at 105 C), which is the temperature drift of the gm and the reference.

## Fix
Five changes, each at one of the causes:
- VREF from a bandgap (note on the VREF bandgap): 1.90 to 1.91 V at every corner and crossing, so the virtual
  grounds no longer sit at 2.1 V on slow passives and the ota tails and gm returns keep their room at 3.0 V.
- The gm's tail, return sources and cascode bias from the bandgap's PTAT current over rppd (IB_GM), so r_e keeps
  its ratio to R_E over temperature.
- The gm's return, pedestal and reference pmos at half the current density over 0.6 of their degeneration (note on
  the gm return sources at low supply).
- The pedestal from a tenth of VREF's branch (IB_PED): flat in temperature and 1/R like the gm, so the zero-charge
  sample stays near -0.85 V on every die. A pedestal from a flat copy of IBIAS left the slow die's zero sample at
  -0.89 V (3.0 V) and -0.97 V (3.6 V) at -40 C, and the compression there read the gain 3.6 % low at slow_cold.
- C_F's fixed part from 0.80 to 0.76 of nominal. With PTAT tails the slow die (ss, wcs) needs about 0.79 at 27 C,
  so code 0 was below nominal gain before any loss; it now lands 3.2 % above, the typical die on code 3 and the
  fast one on code 6.

Worst half's gain error with the die's code held (codes 3, 0 and 6):

| transistors and passives | 27 C, 3.3 V | -40 C, 3.0 V | -40 C, 3.6 V | 105 C, 3.0 V | 105 C, 3.6 V |
|---|---|---|---|---|---|
| tt, code 3 | 0.60 % | 1.13 % | 2.25 % | 5.69 % | 4.03 % |
| ss with wcs, code 0 | | 2.15 % | 5.80 % | 5.05 % | 1.29 % |
| ff with bcs, code 6 | | 4.38 % | 5.05 % | 2.24 % | 1.06 % |

The gain is still high in the cold and low in the heat (tt: +2.2 % at -40 C, -4.1 % at 105 C, 3.6 V), from the
rest of the chain, and the track-and-hold still loses about 4 % at 105 C and 3.0 V on slow transistors, where its
ota's input npn keep 0.43 V (note on the gm return sources at low supply). The project's aim of 5 % over
temperature is not met at three crossings in the local .ci/run named below.

The figures come from the function decks that `signoff sim signoff/survey_pulse.toml function --corner
tt,slow_cold,fast_hot` and the same with `--at temp=-40,105 --at vdd=3.0,3.6` wrote on 2026-12-24, with the codes
that their own die trim gave (3, 0 and 6), run again in ngspice with the final bias and gm netlists (the pedestal
on IB_PED); the gain is the held step over the idle sample for 8.5 pC, as the bench computes it. The local
`.ci/run` on 2d83a76 (2026-12-24) ran the same rows from scratch, with trim readings of its own: 0.88, 1.91 and
1.59 % at the corners, and 0.94, 2.02, 6.07, 4.46 % (tt), 5.50, 5.37, 1.67 % (ss, -40 C 3.6 V, 105 C 3.0 V,
105 C 3.6 V) and 4.21, 4.77, 2.71 % (ff, -40 C 3.0 V, -40 C 3.6 V, 105 C 3.0 V) at the crossings.

## Trim procedure
The first cut of the die trim read the gain at code 3 and took the code from the ratio of C_F alone. On ff at
27 C that ratio pointed at code 6 (0.0971 V/pC, 2.9 % low) where code 5 gives 0.1027 V/pC (2.7 % high), and the
function row at fast_hot then missed at 10.05 %. The gain is now read again at the code that the first reading
gives, and the code is taken from that second reading.

## Runs
`signoff sim signoff/survey_pulse.toml function` on 18af3b3, 2026-12-23, for tt and ss (the second reading of the
later trim gives the same codes there), and `signoff sim signoff/survey_pulse.toml function --corner fast_hot` on
bc90f9a, 2026-12-23, for ff. The code 5 and code 6 readings on ff come from the trim search deck of the first run
at those codes, and the inner nodes from its function deck at the two ss crossings with v(xdut.iap), v(xdut.ian),
v(xdut.hap), v(xdut.han), v(xdut.muxp), v(xdut.muxn), v(xdut.vref) and v(xdut.gp) saved and read at 304, 327.5,
354 and 377.5 ns.
