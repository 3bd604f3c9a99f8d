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

all: netlists rtl cases

netlists: $(NETLISTS)

# xschem wants a ~/.xschem folder even in an empty HOME, and comments out the
# top cell's .subckt lines, which we restore so the netlist can be included
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s $@
	@! grep -q 'IS MISSING' $@
	sed -i 's/^\*\*\.subckt /.subckt /; s/^\*\*\.ends/.ends/' $@

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL)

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

# the whole channel at typical on a pulse train; prints the held samples, plots them
demo: all
	signoff sim signoff/survey_pulse.toml demo --corner tt --out build/signoff/demo
	tclsh benches/plot_demo.tcl build/signoff/demo doc/demo_samples.png

clean:
	rm -rf build

# mux design runs, outside CI
MUX_PROCESS ?= ss
MUX_PASSIVE ?= wcs
MUX_VDD ?= 3.0
MUX_TEMP ?= -40
MUX_RUN := build/mux_headroom/$(MUX_PROCESS)_$(MUX_VDD)_$(MUX_TEMP)
MODELS := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/models

.PHONY: mux-headroom comp-sweep

mux-headroom: build/xschem/mux_core.spice build/xschem/buffer.spice
	@mkdir -p $(MUX_RUN)
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(MUX_RUN)/
	{ head -1 benches/mux_headroom.sp; \
	  echo ".lib $(MODELS)/cornerMOSlv.lib mos_$(MUX_PROCESS)"; \
	  echo ".lib $(MODELS)/cornerMOShv.lib mos_$(MUX_PROCESS)"; \
	  echo ".lib $(MODELS)/cornerHBT.lib hbt_$(MUX_PASSIVE)"; \
	  echo ".lib $(MODELS)/cornerRES.lib res_$(MUX_PASSIVE)"; \
	  echo ".lib $(MODELS)/cornerCAP.lib cap_$(MUX_PASSIVE)"; \
	  echo ".option method=gear reltol=1e-4"; echo ".param vdd=$(MUX_VDD)"; echo ".temp $(MUX_TEMP)"; \
	  echo ".include $(CURDIR)/build/xschem/mux_core.spice"; \
	  echo ".include $(CURDIR)/build/xschem/buffer.spice"; \
	  tail -n +2 benches/mux_headroom.sp | sed 's|\$$ROOT|$(CURDIR)|'; } > $(MUX_RUN)/run.sp
	cd $(MUX_RUN) && ngspice -b run.sp > run.log 2>&1
	grep -E '^[a-z_]+ = ' $(MUX_RUN)/run.log

comp-sweep: build/xschem/mux_core.spice build/xschem/buffer.spice
	tclsh benches/comp_sweep.tcl
