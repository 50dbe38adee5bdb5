# ============================================================================
# Makefile    Etamir build, tests and sign-off
# ============================================================================

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all check build test signoff typical review clean

all: check

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
# The core is SPICE, so the build is a parse of the whole netlist at typical
build:
	tclsh scripts/netlist_check.tcl

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test:
	tclsh tests/run_tests.tcl

signoff:
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

check: build test signoff

# ----------------------------------------------------------------------------
# Designer targets
# ----------------------------------------------------------------------------
# The core at typical with its four output currents
typical:
	$(SIGNOFF) sim signoff/etamir.toml main --corner tt

clean:
	rm -rf build

# Review runs with no row of their own: the error amplifier's slew from
# AVDD, and phi1 width and gaps over temperature and AVDD, at every corner
review:
	$(SIGNOFF) sim signoff/etamir.toml slew
	$(SIGNOFF) sim signoff/etamir.toml phase
