# survey-pulse build and design targets

override PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/xschem/%.spice,$(SCHEMATICS))
RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv

CASES := $(wildcard tests/cases/*.case)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl cases test demo clean
.DELETE_ON_ERROR:

all: netlists rtl cases model

netlists: $(NETLISTS)

# xschem wants a ~/.xschem folder even in an empty HOME, and comments out the
# top cell's .subckt line and its *+ continuations, which we restore so the
# netlist can be included
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s $@
	@! grep -q 'IS MISSING' $@
	sed -i -e '/^\*\*\.subckt /{s/^\*\*//;:more' -e 'n;/^\*+/{s/^\*//;b more' -e '}}' -e 's/^\*\*\.ends/.ends/' $@

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL)

# real-number model, its linearity sweep and the sequencer's benches in Icarus
MODEL := $(wildcard model/*.sv)
MODEL_RUNS := build/model/inl_sweep.vvp build/model/sequencer_bench.vvp build/model/sequencer_reset.vvp

.PHONY: model sequencer-bench

model: $(MODEL_RUNS)

build/model/inl_sweep.vvp: $(MODEL) rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/model/sequencer_bench.vvp: benches/sequencer_bench.sv $(MODEL) rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s sequencer_bench -o $@ $^

build/model/sequencer_reset.vvp: benches/sequencer_reset.sv rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# signoff's sequencer bench: the self-checking bench on the linear test parameters, then the reset test
sequencer-bench: build/model/sequencer_bench.vvp build/model/sequencer_reset.vvp
	vvp -n build/model/sequencer_bench.vvp +params=tests/model/linear.params
	vvp -n build/model/sequencer_reset.vvp

# the photomultiplier cases are committed; a stale one fails the build
cases:
	@for case in $(CASES); do tclsh tests/cases/pmt_pulse.tcl $$case || exit 1; done
	@git diff --quiet -- tests/cases || { echo "tests/cases differ from their .case files"; git diff --stat -- tests/cases; exit 1; }

# the measurement tests, then every configuration in signoff/
test: all
	tclsh tests/run.tcl
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# the whole channel at typical on a pulse train; prints the held samples, plots them under build/
demo: all
	signoff sim signoff/survey_pulse.toml demo --corner tt --out build/signoff/demo
	tclsh benches/plot_demo.tcl build/signoff/demo build/demo_samples.png

# The linearity_history rows at slow_cold with the die's code, which CI cannot take: signoff judges the run and
# doc/line_dev_history.md keeps its table. signoff sim exits 1 on a missed row, which is recorded too; the record
# fails unless both rows have a verdict.
HISTORY_RUN := build/signoff/line_dev_history

.PHONY: line-dev-history
line-dev-history: all
	signoff sim signoff/history/line_dev_history.toml linearity_history --corner slow_cold -j 1 --out $(HISTORY_RUN) \
	  || echo "line-dev-history: signoff sim exited non-zero, a row missed or the run failed"
	tclsh benches/record_history.tcl $(HISTORY_RUN) doc/line_dev_history.md

# the committed plots of doc/, each from its own run at tt, two runs at a time
PLOT_RUNS := plot-demo comp-sweep layout-plot plot-model plot-residue

.PHONY: plots plot-runs $(PLOT_RUNS)

plots: all
	@$(MAKE) --no-print-directory -j 2 plot-runs
	tclsh benches/plot_datasheet.tcl transfer build/plots/model doc/held_transfer.png
	tclsh benches/plot_datasheet.tcl inl build/plots/model doc/model_inl.png
	tclsh benches/plot_datasheet.tcl residue build/plots/residue doc/residue_after_full_scale.png

plot-runs: $(PLOT_RUNS)

plot-demo: all
	signoff sim signoff/survey_pulse.toml demo --corner tt --out build/plots/demo
	tclsh benches/plot_demo.tcl build/plots/demo doc/demo_samples.png

plot-model: all
	@mkdir -p build/plots
	signoff sim signoff/survey_pulse.toml model --corner tt --out build/plots/model > build/plots/model.log

plot-residue: all
	@mkdir -p build/plots
	signoff sim signoff/survey_pulse.toml plot_residue --corner tt --out build/plots/residue > build/plots/residue.log

clean:
	rm -rf build

# the sequencer through the stock ORFS flow on ihp-sg13g2, run under build/flow
.PHONY: flow
flow:
	tclsh flow/run.tcl

# mux design runs, outside CI
MUX_PROCESS ?= ss
MUX_PASSIVE ?= wcs
MUX_VDD ?= 3.0
MUX_TEMP ?= -40
MUX_RUN := build/mux/headroom/$(MUX_PROCESS)_$(MUX_VDD)_$(MUX_TEMP)
MUX_CELLS := build/xschem/mux_core.spice build/xschem/buffer.spice
MODELS := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/models
SPICEINIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit

# process, passives and temperature of each start-up run, all at 3.6 V
STARTUP_CORNERS := tt,typ,-40 tt,typ,105 ss,wcs,-40 ff,bcs,105
OFFSET_SAMPLES ?= 30
OFFSET_RUN := build/mux/offset

# header of a mux deck: title, kit sections (optionally _mismatch), options, supply, temperature, cells
# $(1) deck, $(2) process, $(3) passives, $(4) section suffix, $(5) options, $(6) supply, $(7) temperature
mux_deck = { head -1 $(1); \
	  echo ".lib $(MODELS)/cornerMOSlv.lib mos_$(2)$(4)"; \
	  echo ".lib $(MODELS)/cornerMOShv.lib mos_$(2)$(4)"; \
	  echo ".lib $(MODELS)/cornerHBT.lib hbt_$(3)$(4)"; \
	  echo ".lib $(MODELS)/cornerRES.lib res_$(3)$(4)"; \
	  echo ".lib $(MODELS)/cornerCAP.lib cap_$(3)$(4)"; \
	  echo ".option $(5)"; echo ".param vdd=$(6)"; echo ".temp $(7)"; \
	  echo ".include $(CURDIR)/build/xschem/mux_core.spice"; \
	  echo ".include $(CURDIR)/build/xschem/buffer.spice"; \
	  tail -n +2 $(1) | sed 's|\$$ROOT|$(CURDIR)|'; }

.PHONY: mux-headroom mux-startup mux-offset comp-sweep

mux-headroom: $(MUX_CELLS)
	@mkdir -p $(MUX_RUN)
	cp $(SPICEINIT) $(MUX_RUN)/
	$(call mux_deck,benches/mux_headroom.sp,$(MUX_PROCESS),$(MUX_PASSIVE),,method=gear reltol=1e-4,$(MUX_VDD),$(MUX_TEMP)) > $(MUX_RUN)/run.sp
	cd $(MUX_RUN) && ngspice -b run.sp > run.log 2>&1
	grep -E '^[a-z_]+ = ' $(MUX_RUN)/run.log

mux-startup: $(MUX_CELLS)
	@for corner in $(STARTUP_CORNERS); do \
	  set -- $$(echo $$corner | tr , ' '); run=build/mux/startup/$$1_$$3; \
	  mkdir -p $$run && cp $(SPICEINIT) $$run/ || exit 1; \
	  $(call mux_deck,benches/mux_startup.sp,$$1,$$2,,method=gear,3.6,$$3) > $$run/run.sp; \
	  (cd $$run && ngspice -b run.sp > run.log 2>&1) || exit 1; \
	  echo "== mux_startup $$1 $$2 3.6 V $$3 C"; grep -E '^[a-z_]+ *= ' $$run/run.log | sed 's/  *from.*//; s/  *at=.*//'; \
	done

# the seed line is the one that signoff writes for a mismatch sample
mux-offset: $(MUX_CELLS)
	@mkdir -p $(OFFSET_RUN)
	cp $(SPICEINIT) $(OFFSET_RUN)/
	@for seed in $$(seq 1 $(OFFSET_SAMPLES)); do \
	  $(call mux_deck,benches/mux_offset.sp,tt,typ,_mismatch,seed=$$seed method=gear rshunt=1e12,3.3,27) > $(OFFSET_RUN)/seed_$$seed.sp; \
	done
	cd $(OFFSET_RUN) && seq 1 $(OFFSET_SAMPLES) | xargs -P 2 -I {} sh -c 'ngspice -b seed_{}.sp > seed_{}.log 2>&1'
	tclsh benches/mux_offset.tcl $$(seq -f '$(OFFSET_RUN)/seed_%g.log' 1 $(OFFSET_SAMPLES))

comp-sweep: $(MUX_CELLS)
	tclsh benches/comp_sweep.tcl

# mux core layout: Magic draws it around the kit's npn13G2 cells, KLayout adds what Magic leaves out
KIT_TECH := $(PDK_ROOT)/$(PDK)/libs.tech
MAGICRC := $(KIT_TECH)/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-plot

all: layout

layout: build/layout/mux_core.gds

# the kit's PCell, one instance, for the Nx=4 dummies that sg13g2_pr.gds does not hold
build/layout/npn13G2_nx4.gds: layout/npn13G2_nx4.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(KIT_TECH)/klayout klayout -zz -n sg13g2 -rd output=$@ -r $<
	@test -s $@

build/layout/mux_core.gds: layout/mux_core.tcl layout/extblock.py build/layout/npn13G2_nx4.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mux_core.tcl > build/layout/magic.log 2>&1 </dev/null
	@grep '^mux_core ' build/layout/magic.log
	$(PYTHON_EXE) layout/extblock.py build/layout/mux_core_magic.gds $@

layout-plot: build/layout/mux_core.gds
	KLAYOUT_PATH=$(KIT_TECH)/klayout klayout -zz -n sg13g2 -rd input=$< -rd output=doc/mux_core_layout.png -r layout/plot.py

# block benches at the crossings of the supply, temperature and process ranges, outside CI
CROSSINGS := slow_cold fast_hot_low slow_mos_fast_passives fast_mos_slow_passives
CROSSING_BENCHES := gm_balance ota stab_integrator stab_track_hold stab_buffer crosstalk phases
VCE_BENCHES := gm_balance ota crosstalk
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),$(bench).$(corner))) \
	$(foreach bench,$(VCE_BENCHES),$(bench).slow_cold_high)
CROSSING_TARGETS := $(addprefix crossing/,$(CROSSING_RUNS))
CROSSING_FIGURES := cm_error_mv|vce_max_v|pm_dm_deg|pm_cm_deg|pm_deg|xtalk_a_pct|xtalk_b_pct|min_gap_ps|reset_state_errors|window_spread_ps

.PHONY: crossings $(CROSSING_TARGETS)

# two runs at a time; a run that fails is printed as FAILED and the others go on
crossings: netlists rtl layout
	@$(MAKE) --no-print-directory -j 2 $(CROSSING_TARGETS)
	@for run in $(subst .,_,$(CROSSING_RUNS)); do \
	  echo "== $$run"; grep -h -E '^row |FAILED' build/crossings/$$run.log; \
	  cat build/crossings/$$run/spec/*/*/run.log 2>/dev/null | grep -E '^($(CROSSING_FIGURES)) = ' \
	    || echo "no figures"; \
	done

$(CROSSING_TARGETS): crossing/%:
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml $(basename $*) --corner $(subst .,,$(suffix $*)) -j 2 \
	  --out build/crossings/$(subst .,_,$*) > build/crossings/$(subst .,_,$*).log 2>&1 \
	  || echo "$(subst .,_,$*) FAILED" >> build/crossings/$(subst .,_,$*).log
