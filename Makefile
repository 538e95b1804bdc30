# ==============================================================================
# Makefile    Builds, demo and sign-off of gunquench
# ==============================================================================

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cosim demo test case-ripple-zero crossings check-tools layout extracted clean

all: cosim

include rtl/cosim.mk

cosim: build/cosim/gq_counter.vvp

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

check-tools:
	@for tool in ngspice iverilog vvp python3 $(SIGNOFF); do \
	  command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@$(PYTHON_KLAYOUT) -c 'import klayout.db' || { echo "missing klayout module in $(PYTHON_KLAYOUT)"; exit 1; }
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "missing kit: PDK_ROOT/ihp-sg13g2"; exit 1; }

# ------------------------------------------------------------------------------
# Demo: OOK at -75 dBm, typical corner
# ------------------------------------------------------------------------------

demo: check-tools cosim
	$(SIGNOFF) sim signoff/gunquench.toml demo --corner tt
	@python3 tools/bits.py build/signoff/gunquench.sim.demo

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: check-tools cosim extracted
	python3 -m unittest discover -s tests -p 'test_*.py' -v
	@echo "signoff/pending, the open items:"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# rx75 with its second run at zero ripple, which must read 0.0 dB (45 CPU
# minutes, so it is run by hand and its result recorded in the README)
case-ripple-zero: check-tools cosim
	$(SIGNOFF) sim signoff/gunquench.toml rx75_ripple_zero --corner tt

# Each block's shortest bench at the crossed corners, outside CI. The table
# goes to doc/crossings.md, and a missed budget ends the target with an error.
crossings: check-tools
	python3 tools/crossings.py

# ------------------------------------------------------------------------------
# Drawn oscillator core
# ------------------------------------------------------------------------------

PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)

# The core is matched against its schematic less the estimated wire loads,
# which the extraction replaces.
layout: build/layout/osc_core.gds build/layout/osc_core.schematic.spice

build/layout/osc_core.gds: layout/osc_core.py
	mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp $(PYTHON_KLAYOUT) layout/osc_core.py $@ doc/osc_core_layout.png

build/layout/osc_core.schematic.spice: circuit/osc_core.spice
	mkdir -p build/layout
	sed '/cparasitic/d' $< > $@

# Fingers are merged with a multiplier, because PSP gives a device of ng
# fingers less gate-drain capacitance than the same fingers drawn apart, which
# moved the ring frequency by 0.5%.
extracted: layout
	$(SIGNOFF) extract signoff/osc_core.toml osc_core
	python3 tools/merge_fingers.py --multiplier build/extracted/osc_core.spice build/extracted/osc_core.merged.spice

clean:
	rm -rf build
