# ==========================================================================
# Makefile   benches, tests and sign-off of boltbias
# ==========================================================================

SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS    := $(wildcard cells/*.spice)
POCKETS  := $(wildcard cells/*.pockets)
MAGIC    ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON   ?= $(or $(PYTHON_EXE),python3)

.PHONY: all stress sim layout layout-png crossings tcltest signoff test results plots datasheet-table clean

all: stress

# --------------------------------------------------------------------------
# generated bench files
# --------------------------------------------------------------------------

# Node saves and rating checks of every device under the DUT, typed out
# from the netlists into build/ (never committed).
# Pocket lists stand in for the well junctions that drawn cells drop.
build/stress/reg9_save.inc build/stress/reg9_stress.ctl: benches/reg9.sp $(CELLS) $(POCKETS) scripts/stress.tcl scripts/pockets.tcl
	tclsh scripts/stress.tcl benches/reg9.sp xdut 0 build/stress/reg9 $(CELLS) $(POCKETS)

# The block benches' own stress files: the instances judged in each bench
# (commas between them), under build/stress/BENCH_*.
STRESS_BLOCKS := icg clkgen comp latency
stress_instances_icg     := xicg
stress_instances_clkgen  := xclk
stress_instances_comp    := xcomp,xstep
stress_instances_latency := xcomp

# A pattern rule with two targets makes both files in one run.
build/stress/%_save.inc build/stress/%_stress.ctl: benches/%.sp $(CELLS) scripts/stress.tcl
	@test -n "$(stress_instances_$*)" || { echo "Makefile: no stress instances for bench $*"; exit 1; }
	tclsh scripts/stress.tcl benches/$*.sp $(stress_instances_$*) 0 build/stress/$* $(CELLS)

stress: build/stress/reg9_save.inc build/stress/reg9_stress.ctl \
        $(foreach block,$(STRESS_BLOCKS),build/stress/$(block)_save.inc build/stress/$(block)_stress.ctl)

# --------------------------------------------------------------------------
# layout
# --------------------------------------------------------------------------

# The pump core is redrawn on every call (about two seconds), then each
# pocket's ring is checked against its p-well in the flat extraction.
layout:
	$(MAGIC) layout/bb_pump.tcl </dev/null
	tclsh scripts/pockets.tcl cells/bb_pump.pockets build/layout/bb_pump_flat.ext

# The committed picture, remade from the layout.
layout-png: layout
	$(PYTHON) layout/png.py build/layout/bb_pump.gds doc/bb_pump_layout.png

# --------------------------------------------------------------------------
# design runs
# --------------------------------------------------------------------------

sim: stress
	$(SIGNOFF) sim signoff/boltbias.toml reg9 --corner tt -j 1

# Each block's shortest bench at the crossings of the ranges, outside CI.
# Its table, misses included, is typed out into doc/crossings.rst.
# CROSSINGS="ss_cold_rc ibias_low" runs only those, and the table keeps
# the others' runs from build/crossings.
crossings: stress layout
	tclsh scripts/crossings.tcl run build/crossings benches/crossings.toml doc/crossings.rst $(CROSSINGS)

# --------------------------------------------------------------------------
# tests and sign-off
# --------------------------------------------------------------------------

tcltest:
	tclsh tests/run.tcl

signoff: stress layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

# The open items close the run, so that every figure still missed is
# printed with it.
test: tcltest signoff
	@echo "== open items (signoff/pending)"
	@test -r signoff/pending
	@grep -v -e '^#' -e '^$$' signoff/pending || echo "none"

# The README's results table, typed out from the last sign-off run.
results:
	tclsh scripts/results_table.tcl build/signoff/boltbias/spec/values.csv \
	    signoff/boltbias.limits.toml signoff/boltbias.toml

# The datasheet's plots, outside CI, from the run folders of a sign-off
# run and of the loadreg runs (signoff sim ... loadreg --at iload=0,1u,2u,3u
# at tt and ss_cold, one or more folders). Each label names its run in the
# plot's title.
PLOT_RUNS          ?= build/signoff/boltbias/spec
PLOT_LABEL         ?= last sign-off run
PLOT_LOADREG       ?= build/signoff/boltbias.sim.loadreg/spec/loadreg
PLOT_LOADREG_LABEL ?= last loadreg runs

plots:
	tclsh scripts/plots.tcl $(PLOT_RUNS) "$(PLOT_LABEL)" "$(PLOT_LOADREG)" "$(PLOT_LOADREG_LABEL)" doc

# The datasheet's electrical table, typed out from a sign-off run between
# its two marker comments.
datasheet-table:
	tclsh scripts/datasheet_table.tcl doc/datasheet.rst $(PLOT_RUNS)/values.csv $(PLOT_RUNS) \
	    signoff/boltbias.limits.toml signoff/boltbias.toml

clean:
	rm -rf build
