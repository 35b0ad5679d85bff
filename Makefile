# ============================================================================
# Makefile    Fathar tests, sign-off and design runs
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# KLayout's Python module and the kit's PCells
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT_PATH   ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: check test layout extracted signoff pending receiver regulation wakeup startup startup-corners crossings lock clean

# ----------------------------------------------------------------------------
# Test
# ----------------------------------------------------------------------------

check: test layout extracted signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

# remade on every call, so a patched script in a copy of the tree is redrawn
layout:
	$(KLAYOUT_PYTHON) layout/rectifier.py build/gds/fathar_rectifier.gds
	$(PYTHON) layout/schematic.py netlist/fathar_rectifier.spice build/netlist/fathar_rectifier.spice

# Magic's netlist with each device's fingers joined, for the benches
extracted: layout
	$(SIGNOFF) extract signoff/rectifier.toml fathar_rectifier -D joined=
	$(PYTHON) layout/merge.py build/extracted/fathar_rectifier.spice build/extracted/fathar_rectifier_joined.spice

# ----------------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------------

receiver regulation wakeup startup:
	$(SIGNOFF) sim -j 1 --samples 0 --out build/bench/$@ signoff/fathar.toml $@ --corner tt

# Start from rest at the corners that CI leaves out, recorded in signoff/startup_corners.md.
# A missed row is a result here, so the table script alone decides whether every figure came out.
startup-corners:
	mkdir -p build/bench
	-$(SIGNOFF) sim -j 2 --out build/bench/startup-corners signoff/fathar.toml startup --corner tt,fast_hot \
	  > build/bench/startup-corners.log
	$(PYTHON) benches/startup_corners.py build/bench/startup-corners.log > build/bench/startup_corners.md
	mv build/bench/startup_corners.md signoff/startup_corners.md

# Block decks at the corner crossings, outside CI. The results page keeps the
# failures, and the target fails with the run.
crossings:
	@status=0; $(SIGNOFF) run crossings/crossings.toml -j 2 || status=$$?; \
	$(PYTHON) crossings/table.py build/signoff/crossings doc/crossings.rst || status=1; \
	exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build .pytest_cache
