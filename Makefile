# ============================================================================
# Makefile                          layouts, netlists, tests and sign-off
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CELLS   := uwb_synth ring ring_bias cml2cmos carrier
SOURCES := $(shell find mastro schematic -name '*.py' -o -name '*.spice' -o -name '*.j2')

.PHONY: all layouts netlists test rules signoff check clean

all: netlists

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

build/stamp: $(SOURCES)
	$(PYTHON) -m mastro.build --out build
	touch $@

layouts: build/stamp

# each cell's netlist is its own subcircuit and those below it, joined here
netlists: build/stamp
	$(MAKE) --no-print-directory $(CELLS:%=build/netlist/%.spice)

-include build/netlist/merge.mk

build/netlist/%.spice:
	cat $^ > $@

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q

rules: netlists
	$(PYTHON) -m mastro.rules.guard_ring build/gds/uwb_synth.gds --cell ring

signoff: netlists
	$(SIGNOFF) run signoff/uwb_synth.toml

check: test rules signoff

clean:
	rm -rf build
