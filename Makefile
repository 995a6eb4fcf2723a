SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build typical test tcl-tests signoff divider-check clean

all: typical

include mk/sequencer.mk

build: build/sequencer/sequencer.spice build/sequencer/sequencer_rtl.spice build/sequencer/sequencer_clock.spice divider-check layout

# the committed divider netlist must be the one its script types out
divider-check: scripts/divider.tcl spice/divider.spice
	tclsh scripts/divider.tcl build/divider.spice
	cmp build/divider.spice spice/divider.spice

# whole regulator at the typical corner, 0 and 5 mA
typical: build
	$(SIGNOFF) sim signoff/arireg.toml top --corner tt -j $(JOBS)

test: build tcl-tests rules signoff

tcl-tests: build
	tclsh tests/all.tcl

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run -j $(JOBS) $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build

.PHONY: crossings slow-ramp slow-ramp-short

crossings: build
	tclsh scripts/sweep.tcl --jobs $(JOBS) --doc doc/crossings.rst --title "Corner crossings" sweeps/crossings.jobs

slow-ramp: build
	tclsh scripts/sweep.tcl --jobs $(JOBS) --doc doc/slow_ramp.rst --title "Slow supply ramp" sweeps/slowramp.jobs

slow-ramp-short: build
	tclsh scripts/sweep.tcl --jobs $(JOBS) --doc doc/slow_ramp_100us.rst --title "Supply ramp of 100 us" sweeps/slowramp_short.jobs

# drawn blocks, written by Magic in batch from their scripts
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := ota_p ptat_ref

.PHONY: layout rules pictures
layout: $(LAYOUTS:%=build/layout/%.gds)

# the project's own measurement of LU.b and the wide-metal spacing
rules: layout
	@status=0; for cell in $(LAYOUTS); do \
	  tclsh scripts/rules.tcl build/layout/$$cell.gds $$cell || status=1; \
	done; exit $$status

# committed pictures of the drawn blocks
pictures: layout
	tclsh scripts/layout_png.tcl doc $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	test -s $@

# the sequencer through the stock OpenROAD flow, also run by signoff as the flow bench
.PHONY: flow
flow:
	tclsh flow/run.tcl

# the datasheet's curves, from the testbenches at tt
.PHONY: plots
plots: build
	tclsh scripts/plots.tcl doc
