# ==========================================================================
# Makefile   benches, tests and sign-off of boltbias
# ==========================================================================

SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS    := $(wildcard cells/*.spice)

.PHONY: all stress sim tcltest signoff test results clean

all: stress

# --------------------------------------------------------------------------
# generated bench files
# --------------------------------------------------------------------------

# Node saves and rating checks of every device under the DUT, typed out
# from the netlists into build/ (never committed).
build/stress/reg9_save.inc build/stress/reg9_stress.ctl: benches/reg9.sp $(CELLS) scripts/stress.tcl
	tclsh scripts/stress.tcl benches/reg9.sp xdut 0 build/stress/reg9 $(CELLS)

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
# design runs
# --------------------------------------------------------------------------

sim: stress
	$(SIGNOFF) sim signoff/boltbias.toml reg9 --corner tt -j 1

# --------------------------------------------------------------------------
# tests and sign-off
# --------------------------------------------------------------------------

tcltest:
	tclsh tests/run.tcl

signoff: stress
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

test: tcltest signoff

# The README's results table, typed out from the last sign-off run.
results:
	tclsh scripts/results_table.tcl build/signoff/boltbias/spec/values.csv \
	    signoff/boltbias.limits.toml signoff/boltbias.toml

clean:
	rm -rf build
