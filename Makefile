# ============================================================================
# Makefile    Etamir build, tests and sign-off
# ============================================================================

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# Eight ngspice runs side by side each took 31% more CPU time than one
# alone, six 15% and four 7%, so the sign-off uses at most six cores.
JOBS ?= $(shell n=$$(nproc); echo $$(( n < 6 ? n : 6 )))

.PHONY: all check build layout test signoff typical review supply-slow noise datasheet full-trim clean

all: check

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
# The core is SPICE, so its build is a parse of the whole netlist at
# typical; the drawn array is generated in Magic
build: layout
	tclsh scripts/netlist_check.tcl

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    layout/etamir_scres.tcl < /dev/null

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test:
	tclsh tests/run_tests.tcl

# every configuration runs, and any that fails fails the target
signoff:
	@status=0; for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

check: build test signoff datasheet

# ----------------------------------------------------------------------------
# Designer targets
# ----------------------------------------------------------------------------
# The core at typical with its four output currents
typical:
	$(SIGNOFF) sim signoff/etamir.toml main --corner tt

# AVDD ripple at 10 kHz on the clocked core, about 40 CPU minutes at tt
supply-slow:
	$(SIGNOFF) sim signoff/etamir.toml supply_slow --corner tt

# Output current noise of the averaged loop, an estimate from .noise
noise:
	$(SIGNOFF) sim signoff/etamir.toml noise

# The search logic rtl/etamir_trim.sv in Icarus on the transistor core at tt
# through d_cosim, beside the trim bench's model code. It takes about 45 CPU
# minutes on one thread and writes doc/full_trim.txt.
full-trim: layout
	SIGNOFF=$(SIGNOFF) tclsh scripts/full_trim.tcl

# doc/datasheet.rst and doc/plots from the last sign-off run
datasheet:
	tclsh scripts/datasheet.tcl

clean:
	rm -rf build

# Review runs with no row of their own: the error amplifier's slew from
# AVDD and the clock generator's handover and gaps at every corner, and the
# clocked step responses at the two ends of the trim range
review:
	$(SIGNOFF) sim signoff/etamir.toml slew
	$(SIGNOFF) sim signoff/etamir.toml clkgen
	$(SIGNOFF) sim signoff/etamir.toml step --corner fast_hot --at code=0
	$(SIGNOFF) sim signoff/etamir.toml step --corner slow_cold --at code=127
