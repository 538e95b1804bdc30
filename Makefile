# ==============================================================================
# Makefile    Builds, demo and sign-off of gunquench
# ==============================================================================

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cosim demo test case-ripple-zero crossings check-tools clean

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

test: check-tools cosim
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

clean:
	rm -rf build
