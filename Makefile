# ============================================================================
# Makefile                          layouts, netlists, tests and sign-off
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CELLS   := uwb_synth carrier carrier_bias quad_ring phase_buffer doubler chain leg
SOURCES := $(shell find mastro schematic -name '*.py' -o -name '*.spice' -o -name '*.j2')

EXTRACTED := build/extracted/carrier.spice
MERGED    := build/extracted/carrier.merged.spice

.PHONY: all layouts netlists gallery pex codes test rules signoff check clean

all: netlists gallery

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

# every primitive by both routes, one cell and netlist each
gallery: build/gallery.stamp

build/gallery.stamp: $(SOURCES)
	$(PYTHON) -m mastro.gallery --out build
	touch $@

build/netlist/%.spice:
	cat $^ > $@

# the carrier's extraction with its parallel fingers merged, for the benches
pex: netlists
	$(SIGNOFF) extract -D merged= signoff/uwb_synth.toml carrier
	$(PYTHON) -m mastro.pex $(EXTRACTED) $(MERGED)

# envelope codes, regenerated only by hand
codes:
	$(PYTHON) benches/codes.py

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q

rules: netlists
	$(PYTHON) -m mastro.rules.guard_ring build/gds/uwb_synth.gds --cell quad_ring
	$(MAKE) --no-print-directory pex
	$(PYTHON) -m mastro.rules.matching $(MERGED)

signoff: pex gallery
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/uwb_synth.toml

check: test rules signoff

clean:
	rm -rf build
