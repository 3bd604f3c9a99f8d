# Sequencer through the OpenROAD flow

The sequencer (rtl/sequencer.sv) is placed and routed on ihp-sg13g2 with the stock OpenROAD flow scripts (ORFS)
in $FLOW_HOME, and its routed database is timed at the kit's slow and fast corners. The block is small. Synthesis
gives five sg13g2_dfrbpq_1 flops, three on the rising edge of CLK and two on the falling edge through
clock inverters, and a handful of gates, which the flow places in a 60 um square core. `make flow` runs it from scratch
under build/flow in about a minute and prints the five figures that the rows flow_route, flow_setup_slow,
flow_hold_slow, flow_setup_fast and flow_hold_fast judge. CI runs the same script as the command bench `flow` in
signoff/survey_pulse.toml, once and at no simulation corner, because the Liberty corners are the flow's own.

## Running it

```
make flow
```

flow/run.tcl calls the ORFS Makefile with flow/config.mk up to `finish`, from build/flow and with WORK_HOME there,
so nothing is written into $FLOW_HOME or the work tree. The ORFS log is build/flow/make.log and the results,
reports and logs of every step are under build/flow/{results,reports,logs}/ihp-sg13g2/sequencer/base. Note that
the run folders are deleted first, so the figures always come from a fresh run. The flow's `make lvs` fails as
installed and is not called.

## Settings

The ORFS variables of flow/config.mk that differ from the platform's defaults:

| variable | value | why |
|---|---|---|
| CORNERS | slow fast | the flow repairs setup and hold at both Liberty corners, not only the typical one |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.2 ns | repair leaves room for the difference between the flow's two-corner session and the one-corner timing below |
| DIE_AREA, CORE_AREA | 100 um square, core 20 to 80 um | room for the platform's TopMetal ring, and one stripe of its 75.6 um pitch inside the core |
| PLACE_DENSITY | 0.5 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the kit's Liberty limits fanout to 8, on the clock tree too |
| MAKE_TRACKS | flow/tracks.tcl | tracks on the cells' grid (0.48 um in x, 0.42 um in y, Metal1 to Metal5) |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment of 0.3 to match those tracks |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells in the fill after routing |

The constraints are in flow/sequencer.sdc:

| constraint | value |
|---|---|
| clock CLK | 25 ns (40 MHz), 0.5 ns input transition |
| clock uncertainty | 0.25 ns setup, 0.05 ns hold |
| derate | 0.95 early and 1.05 late, on cells and nets |
| outputs (steer_a, rst_a, hold_a, steer_b, rst_b, hold_b, half) | 5 ns output delay (a fifth of the period) for setup, 0 ns for hold, 10 fF load |
| RST_N | sg13g2_buf_4 drive, at most 5 ns to every flop, no hold check |

RST_N is asynchronous to CLK. When it is released, every flop except the synchronizer's first stage (release_meta)
already has its reset value at D, so its release time only matters to that flop. We therefore bound its delay
with set_max_delay instead of giving it an input delay, and drop its hold check.

## How the figures are read

For each corner, flow/sta.tcl runs in its own OpenROAD session with that corner's Liberty alone
(sg13g2_stdcell_slow_1p08V_125C or sg13g2_stdcell_fast_1p32V_m40C, as ORFS resolves SLOW_LIB_FILES and
FAST_LIB_FILES). It reads 6_final.odb, the parasitics that the flow extracted with OpenRCX (6_final.spef) and
flow/sequencer.sdc, propagates the clock and sets the 5% derate again, so that an edit of the SDC cannot drop it.
It prints OpenSTA's endpoint tables (report_checks -format end) and its worst slacks. flow/measure.tcl takes the
least slack of every setup table and of every hold table, and fails unless that agrees with OpenSTA's own worst
slack line to 0.1 ps. Recovery checks count as setup and removal checks as hold, as in OpenSTA.

The route figure is the detailed router's violation count in 5_2_route.json, which must equal the number of
entries in 5_route_drc.rpt, plus the nets that fail the antenna check after routing. A missing report, a line
that does not parse or two sources that disagree stop the script with a non-zero exit and no figure. The readers
are tested in tests/measure/flow.test.

The platform has a single OpenRCX rule set, so both corners use the same nominal extraction. The slow Liberty is
characterised at 125 C, beyond the specification's 105 C.

## Results

From `make flow` on 2026-12-22 on commit 25281f3, which took 52 s of wall time and 56 CPU seconds (41.8 s user,
14.1 s system) with two threads:

| figure | value | limit | worst endpoint |
|---|---|---|---|
| flow.route_violations | 0 | at most 0 | |
| flow.setup_slow_ns | 4.504 ns | at least 0 | RST_N to late_a RESET_B (5 ns bound) |
| flow.hold_slow_ns | 0.805 ns | at least 0 | running D |
| flow.setup_fast_ns | 4.798 ns | at least 0 | RST_N to late_a RESET_B (5 ns bound) |
| flow.hold_fast_ns | 0.308 ns | at least 0 | running D |

The worst clocked setup path ends at the output rst_b, launched from the falling edge, with 6.16 ns of slack at
the slow corner. The detailed router ended its first pass with 2 violations and cleared them in the second. A
`signoff run --only spec` of a scratch configuration that holds only the `flow` bench and includes the locked
limits judged all five rows met on the same commit.
