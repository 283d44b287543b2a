# ============================================================================
# Makefile                          layouts, netlists, tests and sign-off
# ============================================================================

PYTHON3 ?= python3.11
SIGNOFF ?= signoff
VENV    ?= $(CURDIR)/.venv
PYTHON  := $(VENV)/bin/python
READY   := $(VENV)/ready
CELLS   := uwb_synth carrier carrier_bias quad_ring phase_buffer doubler chain leg \
           code_buffers_left code_buffers_right dca4 dca6 dca8 bank4 bank6 bank8 tgate_unit
SOURCES := $(shell find mastro schematic -name '*.py' -o -name '*.spice' -o -name '*.j2')

EXTRACTED := build/extracted/carrier.spice
MERGED    := build/extracted/carrier.merged.spice
TOP       := build/extracted/uwb_synth.spice
TOP_MERGED := build/extracted/uwb_synth.merged.spice

.PHONY: all layouts netlists gallery pex dca-pex codes test rules signoff check crossings clean distclean

all: netlists gallery

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

# Every recipe and every command that signoff starts (bench post scripts,
# fault builds in a copy of the project) finds the environment's python first.
export VENV
export PATH := $(VENV)/bin:$(PATH)
export PDK  := ihp-sg13g2

ENV_OK := $(shell $(PYTHON) mastro/environment.py pyproject.toml >/dev/null 2>&1 && echo yes)

ifeq ($(origin VENV),environment)
# A calling make owns the environment, so a copy of the project never
# reinstalls it.
$(READY):
	@echo "make: no usable Python environment in $(VENV)" >&2
	@exit 1
else
ifneq ($(ENV_OK),yes)
.PHONY: $(READY)
endif
$(READY): pyproject.toml
	@echo "make: installing the Python environment in $(VENV)"
	@rm -rf $(VENV)
	@{ $(PYTHON3) -m venv $(VENV) && \
	   $(PYTHON) -m pip install --quiet --no-input -e ".[test]" && \
	   $(PYTHON) mastro/environment.py pyproject.toml; } || \
	 { rm -rf $(VENV); \
	   echo "make: the Python environment could not be installed with $(PYTHON3); $(VENV) was removed" >&2; \
	   exit 1; }
	@touch $@
endif

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

build/stamp: $(SOURCES) $(READY)
	$(PYTHON) -m mastro.build --out build
	touch $@

layouts: build/stamp

# each cell's netlist is its own subcircuit and those below it, joined here
netlists: build/stamp
	$(MAKE) --no-print-directory $(CELLS:%=build/netlist/%.spice)

-include build/netlist/merge.mk

# every primitive by both routes, one cell and netlist each
gallery: build/gallery.stamp

build/gallery.stamp: $(SOURCES) $(READY)
	$(PYTHON) -m mastro.gallery --out build
	touch $@

build/netlist/%.spice:
	cat $^ > $@

# the carrier's and the whole top's extractions with their parallel fingers
# and bank units merged, for the benches
pex: netlists
	$(SIGNOFF) extract -D merged= -D top_merged= signoff/uwb_synth.toml carrier uwb_synth
	$(PYTHON) -m mastro.pex $(EXTRACTED) $(MERGED)
	$(PYTHON) -m mastro.pex $(TOP) $(TOP_MERGED)

# dca8's extraction with each bit's units merged, for the merge check
dca-pex: netlists
	$(SIGNOFF) extract -D merged= -D top_merged= signoff/uwb_synth.toml dca8
	$(PYTHON) -m mastro.pex build/extracted/dca8.spice build/extracted/dca8.merged.spice

# envelope codes, regenerated only by hand
codes: $(READY)
	$(PYTHON) benches/codes.py

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test: $(READY)
	$(PYTHON) -m pytest -q

rules: netlists
	$(PYTHON) -m mastro.rules.guard_ring build/gds/uwb_synth.gds --cell quad_ring
	$(MAKE) --no-print-directory pex
	$(PYTHON) -m mastro.rules.matching $(MERGED)

signoff: pex gallery
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/uwb_synth.toml

check: test rules signoff

# the carrier at the sign-off corners and the crossings, never run by CI
crossings: pex
	$(PYTHON) study/carrier/run.py crossings

clean:
	rm -rf build

distclean: clean
	rm -rf $(VENV)
