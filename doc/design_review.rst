Design review of the survey-pulse plan
======================================

The plan was checked before any design work by readers who had no part in it and were given only the
requirements and the plan. Each finding below is a concrete failing case worked from the kit's model files,
with the fix that the plan now carries and the test or run that covers it. A later read of the plan added
the cases S1 to S6. Where the covering run has not been made yet, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The gm gives v/(R_E + r_e), not half of it. With 252 ohm and 2 pF of C_F the channel gain is about
       0.2 V/pC, twice the nominal 0.1 V/pC, and even the largest trim code leaves 0.159 V/pC, so the upper
       pulses clip at +1 V.
     - blocking
     - C_F of about 4 pF per side with the trim bank scaled to it, a pedestal current of about 70 uA and reset
       switches of at most 300 ohm.
     - trim search, which prints the gain at trim code 3 (gain_vpc) before the code is set.
   * - R2
     - At 3.0 V, ss and -40 C an unfolded mux with a gain of two needs its hv nmos cascode gate at 3.25 V,
       above the supply.
     - blocking
     - Mux folded, with its collectors on fold nodes held by pmos cascode gate bias, bases at 1.9 V and the
       output around 1.4 V. The ota uses the same fold-node rule.
     - make mux-headroom: largest mux npn Vce over +-0.5 V input 1.154 V at tt, 1.224 V at slow_cold and
       1.065 V at ff, 3.6 V, 105 C (the 3.0 V ff case was not run); linearity rows at slow_cold.
   * - R3
     - The kit draws 10% area sigma per npn instance whatever its size, so single-device pairs give 42 mV of
       half-to-half offset at 3 sigma and move both pedestals by 0.35 V sigma.
     - blocking
     - Matched npn built from 16 repeated instances a side in the gm and mux, integrator reset that stores the
       ota offset on C_F, auto-zeroed track-and-hold.
     - offset bench at tt and slow_cold, 30 samples, printing the common pedestal (pedestal_mv) beside diff_mv.
   * - R4
     - The gm collectors float in every steering gap and while RST_N holds both integrators in reset, so a
       collector rises to a Vce of 2.2 V at 3.6 V and -40 C and dumps charge into the first sample.
     - blocking
     - hv nmos cascodes on the gm collectors, make-before-break steering split from reset, gm steered into A
       while RST_N is low, ota output stage of at least 0.4 mA per side.
     - stress bench at 3.6 V and both temperature ends, RST_N low through the ramp, every npn's Vce, first
       sample after release printed.
   * - R5
     - A crosstalk step of the whole output span puts a deselected base at 3.05 V and 1.15 V of reverse Vbe
       on the other device.
     - serious
     - The step is the mux input's full scale, -0.5 V to +0.5 V differential, through the track-and-hold's
       output impedance.
     - crosstalk bench, which also prints the worst reverse Vbe and forward Vbc of the off devices.
   * - R6
     - A 1 kohm rppd R_E 2 um wide matches to 0.38% sigma, 2.7 mV sigma at the output per pair.
     - serious
     - R_E at least 4 um wide, mux current stated.
     - offset bench.
   * - R7
     - CI counted about 2,900 whole-channel periods, 24 minutes of perfect packing before builds.
     - serious
     - Trim search only in function, linearity, residue and model, offset from the operating point with 6
       periods, stress runs of 1 us, faults aimed at short benches.
     - CPU seconds per period in the README, from recorded runs. The whole channel needs about 11 s per period
       at tt with KLU and default tolerances; with reltol 1e-4 it was over 70 s, so the tolerance was relaxed.
   * - S1
     - The 150 mV pedestal margin is spent twice. The gm offset alone can take 139 mV at 3 sigma, the pedestal
       current is fixed while the trim moves C_F, and the pmos return sources add their own mismatch, so an idle
       sample can fall below -1 V while every row passes.
     - serious
     - No trim: the pedestal and return sources are now unit copies of one reference, and the project's own row
       pedestal_range holds the lower pedestal above -1 V in every mismatch sample. A trim is added only if a
       corner needs it.
     - offset bench, figure ped_margin_mv: at least 58.4 mV over 22 samples at tt on 2026-12-22; slow_cold not
       run on the current circuit (173 mV on the first channel).
   * - S2
     - With DVDD absent or CLK stopped in hold, the phase driver cannot force the reset state, an ota's bases are
       held only by capacitors and its npn Vce can reach about 2 V.
     - serious
     - The phase driver forces the reset state from AVDD while DVDD is absent; RST_N low whenever CLK stops is a
       rule of use in the README.
     - power_order bench: no state error with DVDD absent or CLK stopped at any corner. See C10.
   * - S3
     - The start-up row could not fail: its run ended 0.8 us after the supply, and its settled value came from the
       same short run.
     - serious
     - The stress bench runs 1.35 us and takes the settled pedestals from idle periods 32 to 39, long after the
       last pulse. When those still drift by more than a quarter of the band, or the early idle samples never
       enter it, the start-up is printed as the run's length, a lower bound that fails the row. It fails at every
       corner today (the late samples still move by 1.5 to 3.2 mV), and the row is open.
     - stress bench, figure startup_us, and the tests of its post script.
   * - S4
     - The interleaved INL is judged on two identical halves, since the model's parameters come from runs without
       mismatch.
     - serious
     - Not built yet: the model must take the 3 sigma half-to-half gain difference from a fixed-seed mismatch run
       of the integrator and mux. Listed as open with the model.
     - model bench, not built yet.
   * - S5
     - The mux Vce budget leaves out the emitter swing, so at -40 C a 2 x Qfs overload gives about 1.6 V.
     - serious
     - Fold current sized so that R_L x I_fold keeps a fully switched pair's fold node down, with the bias started
       with the supply (see C3).
     - make mux-headroom at 1.275 V: 1.35 V at ss, -40 C, 3.6 V; stress bench: mux groups at most 1.448 V where
       the runs finished. Two stress runs stop with timestep too small, so vce_max is still open.
   * - S6
     - The gm's residual is cubic in the charge from the pedestal up, so in output terms it has an even part, which
       an odd-symmetric mux correction cannot cancel.
     - serious
     - Each pair has its own R_C (make comp-sweep sweeps each), set for the mux and buffers alone at tt. Setting
       them against the transconductor's residual on the whole channel is not done and is listed as open.
     - make comp-sweep: 0.07 mV from a line for each pair at the right setting; linearity rows (met at tt).

Review of the amended ota, reset and gm
---------------------------------------

The changes to the ota, the integrator's reset and the gm's current return alter the architecture, so before
they were built they were read by a reviewer who had no part in them and was given only the specification and a
text of the amended design (an ota with npn cascodes stacked on its input pair and a fold referred to the tail,
a two-step reset made by the phase driver, gm return sources that track the tail). The reviewer was asked for
concrete failing cases, five at most, and worked them from single-device runs of the kit's models (decks not
kept in the project) and from the kit's model text.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The shift that refers the ota's fold cascode gate to the tail has the wrong sign: the stacked npn's Vce
       is the shift plus a Vsg plus a Vbe, 1.56 V at tt and 27 C and 1.75 V at ss and -40 C even with no shift,
       and the fold node would need more than 3.3 V, above a 3.0 V supply.
     - blocking
     - No npn cascode. The input npn collectors are held by hv nmos cascodes whose gate is the tail plus a
       shift made by a diode-connected cascode unit over rppd, so the input npn sits near 0.6 V.
     - ota bench, vce_max_v 1.11 to 1.16 V at the three corners and 1.06 to 1.22 V at the crossings; stress
       bench.
   * - D2
     - With the sign corrected, a fold referred to VREF collides with the class-AB output stage's pmos gate,
       which is referred to AVDD: AVDD minus the fold node spans 0.25 to 1.47 V over the corners, where the
       stack needs 0.3 to 0.8 V.
     - blocking
     - Fold sources and pmos cascodes referred to AVDD above the hv nmos cascodes; no npn sees the fold.
     - ota bench at the three corners and at 3.6 V; stab_integrator and stab_track_hold at every corner.
   * - D3
     - The gm's transconductance moves by -12.7% and +14.9% over the corners and cap_cmim by 10%, so the
       charge gain moves by -21% and +28% open loop.
     - blocking
     - Already in the plan: the 3-bit C_F trim (0.80 to 1.255 of nominal), chosen by the trim search at each
       corner before the function, linearity and residue benches.
     - gain rows at every corner, with the trim code each run chose.
   * - D4
     - An nmos-only switch at 1.9 V with a 3.0 V gate has 90 mV of overdrive at ss and -40 C (4.75 kohm at
       1.9 V, off at 1.98 V), so a reset step made by one AVDD pulse leaves 0.17 V on C_F.
     - serious
     - Every reset switch, the new clear switch included, is a transmission gate driven by complementary,
       non-overlapping phases from the phase driver.
     - residue rows at every corner; phases bench (clear pulse and gaps).
   * - D5
     - In a forced reset with every node at 0 V, the ota's common-mode loop through the reset connection is
       positive below about 1.3 V of input common mode, so a zero state can hold with a fold node at AVDD.
     - serious
     - The CMFB controls the whole fold current. The virtual grounds are not tied to VREF in the forced reset,
       because the ota starts without it.
     - ota bench: start-up from all nodes at 0 V in the reset connection reaches 1.95 V at ss, -40 C and at
       ff, 105 C; power_order bench.

Cases traced on the first channel
---------------------------------

The second review of the plan (cases C1 to C14 of the project's design review of the landed channel) traced the
first channel's open rows in simulation. Each case below names the test or run that shows its fix, with the
figure it printed on 2026-12-22; covered stands only where that run shows the fix working.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - case
     - fix
     - test or run, and what it showed
   * - C1
     - The ota's input npn reached 1.89 to 1.99 V, because its collector sat on a fold node held against
       ground while its emitter followed the input common mode.
     - hv nmos cascodes on the input collectors, their gate a fixed step above the tail; fold referred to AVDD.
     - ota bench across an input common mode of 0 to 2.6 V: 1.14, 1.11 and 1.16 V at tt, slow_cold and fast_hot.
       Stress bench: every ota group at most 1.25 V where the runs finished. The power_order bench showed the
       track-and-hold A ota's input npn at 1.50 to 1.65 V after DVDD came up, because the co-simulated
       sequencer's first reset outputs were lost (note on integrator A leaving reset while DVDD ramps); a reset
       glitch in the logic deck gave 0.98 to 1.22 V over the six runs (signoff sim of power_order at tt,
       slow_cold and fast_hot, -40 and 105 C, 2026-12-22, on 89bfc70), but was taken out because it sent a
       stress run into "timestep too small"; not covered.
   * - C2
     - The class-A ota output could not deliver the reset's 1.5 mA, which left charge after the reset.
     - Push-pull output (at least 3.3 mA each way into 300 ohm) and a two-step reset that clears C_F locally.
     - Residue bench: 0.351/0.372 % FS at tt, 0.197/0.441 % at slow_cold, 0.218/0.168 % at fast_hot, against
       0.2 %. Not covered: the join of the plates, slowed for the reset loop's margin, now sets the residue
       (note "Residue grew when the plates were joined through more resistance").
   * - C3
     - The mux pairs reached 1.76 to 1.81 V at the end of the supply ramp and 1.47 V under overload.
     - Cascode gate bias that starts with the supply (3.7 pF to ground), fold current for a 1.275 V overload.
     - make mux-startup: 0.97 to 1.17 V over the ramp at four corners; make mux-headroom at 1.275 V: 1.35 V at
       ss, -40 C, 3.6 V. Stress bench: mux groups at most 1.448 V (tt, -40 C, 3.6 V). Covered where the
       stress runs finished; two of them stop with timestep too small.
   * - C4
     - The halves' offset difference was 28 mV at 3 sigma; the estimate explained half of it.
     - Breakdown by block (benches/offset_breakdown.tcl); 96 unit npn a side and wider R_E in the mux (mux
       alone 3.9 mV at 3 sigma).
     - Offset bench at tt: 36.1 mV at 3 sigma from 22 samples. The breakdown found the otas' mismatch
       dominant (2.7 mV with the otas held nominal). Not covered; open.
   * - C5
     - The offset, function, residue and trim-search benches read while the channel was still starting.
     - Every whole-channel bench reads from half A's period 6 on; the offset is B against the mean of A on
       either side.
     - A 28-period idle run of the nominal channel: settled within 0.2 mV from period 6; stress bench startup
       0.213 us at tt. Tests of the offset post script with a drifting A. Covered.
   * - C6
     - At slow_cold the gm's return sources fell 60 to 70 uA short of its tail and the shortfall was integrated
       window after window.
     - Return sources and pedestal as unit copies of one reference; two-step reset restores the virtual
       ground's common mode in each cycle.
     - gm_balance bench (project row): -2.1, -0.1 and 23.6 mV at the three corners, within 80 mV at the
       crossings. Function bench at slow_cold: gain error 5.9 %. The 60-period idle run at slow_cold was not
       repeated. Covered for the balance; the slow_cold linearity run gave no figure.
   * - C7
     - No bench covered the gm's common-mode loop, which closes through C_F.
     - gm sense pins; a fourth configuration of stab_integrator with the real gm and its wire load.
     - stab_integrator: the gm loop crosses at 2.0 to 2.9 MHz with 99 to 106 deg at the three corners.
       Covered.
   * - C8
     - stab_integrator and stab_track_hold had no operating point at fast_hot.
     - Each configuration ramps the supplies in a transient and starts the operating point from its end,
       printing the shift between the two.
     - Both benches print every margin at every corner and at the crossings (doc/crossings.md). Covered.
   * - C9
     - The noise estimate left out terms and the mux fold sources were not degenerated.
     - The gm's pedestal source is degenerated; the other terms are not added yet.
     - Noise bench: 1.055, 0.943 and 1.129 mV rms at the three corners, an estimate without the missing
       terms. Not covered; listed as noise_terms.
   * - C10
     - Nothing forced the reset state with DVDD absent or CLK stopped.
     - The phase driver holds the reset state from AVDD alone; RST_N low whenever CLK stops is a rule of use.
     - power_order bench (project row vce_max_power_order): state errors 0 with DVDD absent and with the clock
       stopped; largest Vce 0.98 V in those windows. Covered for the forced state. The 1.65 V that the same bench showed
       after DVDD came up was the sequencer's co-simulation losing its first reset outputs; a reset glitch
       in the logic deck gave 0.98 to 1.22 V and no state error in the six runs (2026-12-22, on 89bfc70) but was
       taken out again, so vce_max_power_order is open.
   * - C11
     - Documents credited figures to the wrong runs and credited runs to a person rather than to a kept deck.
     - Every figure names its run and date; notes say which decks are kept.
     - README, datasheet and notes as of this commit. Covered.
   * - C12
     - Measurement tests missed a reversed source, both orders of a deviation, and missing or garbled input.
     - The tests were added (80 tests), with three_sigma and the offset breakdown's procedures.
     - tests/run.tcl: a reversed photomultiplier source fails two tests. comp_sweep.tcl now takes its fit and
       its worst pick from the measurement library, whose tests cover both procedures, and make comp-sweep
       gave the same figures after the change (1.64, 1.18, 0.07 and 1.14 mV for each pair). Covered.
   * - C13
     - Single windows were off by 50 to 150 ps because the input bridge saw the CLK edge at the next time
       point.
     - CLK and RST_N edges carry corners 2.5 ps either side of the bridge threshold.
     - phases bench with an unrelated busy node: window spread 268.7 ps before, 0.1 ps after at tt, at most
       1.0 ps at every corner and crossing. Covered.
   * - C14
     - At default tolerances held samples after a pulse sat up to 2.4 mV from a reltol=1e-4 reference.
     - Not rerun on the current circuit; xtrtol=4 moved samples by less than 1 mV against trtol 1.
     - Not covered; listed as numerical_reference.

Review of the amended reference and bias
----------------------------------------

A reference that does not follow the rppd sheet, tails that track V_T over R and a gm that does not load its
virtual ground change the architecture, so before they were built the amendment was read by a reviewer who had
no part in it and was given only the specification, the plan with its amendments and a text of the planned
reference (a pnpMPA PTAT loop and a CTAT loop summed into 9.5 kohm, PTAT copies for the gm and mux tails, gm
sense through followers and cascoded returns, mux fold sources split into a VREF part and a PTAT part). The
reviewer was asked for concrete failing cases, five at most, and worked them from single-device runs of the
kit's models (decks not kept in the project) and from hand calculation. The same reading found VREF between
1.893 and 1.904 V from -40 to 105 C at every hbt and resistor corner for the planned ratio of the two currents,
with the pnpMPA model alone.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R-A1
     - At ss, -40 C and 3.0 V Q1's V_EB is 0.885 V, and an hv nmos follower that carries 10 uA from there
       needs its gate at 1.80 to 1.99 V (W/L from 100/0.6 to 10/2). A one-stage ota with a pmos input pair at
       0.885 V has its tail node at 1.81 V and cannot drive its output above it, so the CTAT current and VREF
       collapse.
     - blocking
     - Each reference ota gets an output stage that reaches about AVDD - 0.4 V, with the stability of both
       loops shown.
     - the variant's bias bench at slow_cold and at the crossings (note on the bandgap bias variant).
   * - R-A2
     - With a PTAT tail the off side's load node of a fully switched mux pair sits at R_L (VREF / R_REF +
       I_T / 2), about 1.4 V plus 0.752 V x T / 300 K. At 105 C that is 2.34 V, above the 2.2 V fold node, so
       the fold node rises to about 2.45 V, and after a 2 x full-scale pulse (1.01 V differential at the mux
       input) an off npn reaches about 1.57 V of Vce at ff, 105 C, 3.6 V and bcs.
     - blocking
     - A catch at each load node, or a bound on the mux input, and the deselected pair and dummies rechecked.
     - the variant's make mux-headroom (1.427 V at ss, -40 C and 1.150 V at ff, 105 C, 3.6 V) and a slow sweep of
       the mux input at ff, 105 C, 3.6 V (1.377 V worst); stress bench at every corner, not yet through on the
       variant.
   * - R-A3
     - The pedestal current was not named. Taken from the PTAT current it moves from -0.85 V at 27 C to -1.07 V
       at 105 C and -0.66 V at -40 C, so a full-scale sample lands at +1.05 V at -40 C. Taken from IBIAS it
       follows the sheet after trim, -0.94 V at wcs and -0.77 V at bcs.
     - serious
     - The pedestal source takes a zero-temperature-coefficient current that scales as 1/R of rppd (a copy of
       VREF's own branch), so the pedestal scales as 1/(R C_F) like the gain.
     - gain_temp bench on the variant: pedestal -0.879, -0.867 and -0.845 V at -40, 27 and 105 C at tt.
   * - R-A4
     - VREF moves 11.3 mV per mV of the PTAT ota's offset. A 20/2 pmos pair with a 10/2 mirror has about 1.9 mV
       of offset at 1 sigma, so VREF spreads 63 mV at 3 sigma (3.3 %) and the tails about 10 %. The kit's
       pnpMPA has no mismatch model, so a Q1/Q2 area error never shows in simulation.
     - serious
     - Ota input and mirror devices of at least about 150 um2 each, and an allowance for the pnp area mismatch
       written into the reference's note.
     - the variant's bias bench with 30 samples: 58 and 60 mV at 3 sigma at tt and slow_cold, against the 57 mV
       window (the variant's note on the VREF mismatch spread).
   * - R-A5
     - The change of half of the amendment has four gaps of at least 100 ps plus 0.5 ns, so the incoming half
       opens 0.9 ns or more after the outgoing sample, at 2.7 ns after CLK at tt, while the pulse starts at
       2.0 ns. The first 0.7 ns of the pulse (1.1 % of its charge) is lost, and each 100 ps of skew between the
       halves' reset-open edges gives 0.32 % of gain difference, 5.4 mV over the span.
     - serious
     - Start the change of half earlier, so that the incoming reset opens before the pulse at the slowest
       corner, and budget the skew of that edge between the halves.
     - Belongs to the change of half, which is not built yet: function bench with the pulse delay swept and a
       phase-driver mismatch run, with the change of half.

Cases traced on the channel over corners
----------------------------------------

The third review of the plan (cases E1 to E16 of the project's design review of the channel over corners) traced
the open rows of the channel after the corners, the drawn core and the model in simulation. The table gives each
case's fix as far as it is built and the test or run that shows it. Cases whose fix is not built yet say so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - failing case
     - fix
     - test or run
   * - E1
     - 5 mV in series with one integrator ota moved the halves' difference by 1.37 times that at tt, through the
       make-before-break join of the virtual grounds and the gm's loading of GP and GN.
     - Built in the bandgap bias variant, kept as a patch and not merged: the gm senses its common mode through
       followers and its return sources are cascoded (31.5 Mohm at tt, 22.5 Mohm at slow_cold). The change of
       half that never joins the virtual grounds is not built.
     - offset_transfer bench (stretch row, tt and slow_cold): 1.369 at tt on main; 0.994 and 0.760 with the
       variant's gm. offset_diff stays open.
   * - E2
     - The C_F join was closed during the clear, and the clear tgate was weak at slow_cold.
     - Not built.
     - residue rows, open.
   * - E3
     - The phase driver trusted the sequencer once DVDD passed about 0.75 V.
     - Not built.
     - vce_max_power_order, open.
   * - E4
     - VREF followed the rppd sheet (1.911, 2.061 and 1.760 V) and moved every headroom budget.
     - Built: VREF is R4 times a sum of a PTAT and a CTAT current on pnpMPA diodes (1.900 to 1.910 V at every
       corner and crossing). The mux fold sources and the buffer of the bandgap bias variant are kept as a patch.
     - row vref (bias bench at every corner and crossing).
   * - E5
     - Stability benches used an ideal 1.9 V VREF, and the gm loop's operating point was found by chance.
     - Built in the bandgap bias variant only: stab_integrator and stab_track_hold on the bias cell, the gm's
       input-npn thermal nodes started from the ramp's end values. The numerical reference and the 5 mV stop at
       slow_cold are not done.
     - open on main (stab_gm_loop_op, numerical_reference).
   * - E6 to E11
     - The model's signs, mismatch, residue blindness, latency, single-point agreement and fit.
     - Not built.
     - inl and the model's rows, open.
   * - E12
     - The drawn core's row compares two identical copies.
     - Not built.
     - mux_core rows, open.
   * - E13
     - Documents cited commits outside the repository and said that a person ran or tried something.
     - Figures from branches that were not kept are marked as not reproducible, the notes name what was not
       traced instead of a person, and README no longer says that power-up works in either order. The rest of
       the records' reading is not done.
     - the records as of this commit; open.
   * - E14, E15
     - Datasheet sections for a chip team and measurement tests of the post scripts.
     - Not built.
     - open.
   * - E16
     - At one trim code the gain moved +7.1 % and -8.5 % from 27 C to -40 and 105 C, because the gm's tail was a
       fixed current.
     - Bandgap VREF, PTAT gm tail, gm returns at half density, pedestal from VREF over rppd, C_F's fixed part
       0.76: with the die's code held the worst crossing is 6.07 % (note on the gain with the die's trim code held).
     - row function_supply_temperature, every corner at each end of the supply and temperature ranges.
   * - E17
     - At slow_cold, code 0, half A deviated 0.38 % FS: the track-and-hold's input npn saturated at the flip.
     - Pmos clamp on each fold node of its ota: 0.129 / 0.040 % FS.
     - rows line_dev_history_a, _b (make line-dev-history).
   * - E18
     - The gain mend lost inl and residue_a at slow_cold, residue_b at fast_hot.
     - A 205 ohm C_F join mends fast_hot; at slow_cold C_F keeps the virtual grounds' ringing from the reset, not mended.
     - rows inl_slow_cold, residue_a_slow_cold, residue_b_fast_hot.
