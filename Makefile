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

.PHONY: check test layout extracted signoff pending receiver regulation wakeup startup model power-good-corners montecarlo curves crossings plots lock clean

# ----------------------------------------------------------------------------
# Test
# ----------------------------------------------------------------------------

check: test layout extracted signoff

test:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, which is printed
# whole once all have ended: the macro's last run leaves most cores idle while
# the drawn core's checks need them.
signoff:
	@mkdir -p build; pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config > build/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/signoff-$$(basename $$config .toml).log; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

# remade on every call, so a patched script in a copy of the tree is redrawn;
# ties.py fails it where a part of N+ Activ lies beyond 20 um of a tie (LU.b)
layout:
	$(KLAYOUT_PYTHON) layout/rectifier.py build/gds/fathar_rectifier.gds
	$(KLAYOUT_PYTHON) layout/ties.py build/gds/fathar_rectifier.gds
	$(PYTHON) layout/schematic.py netlist/fathar_rectifier.spice build/netlist/fathar_rectifier.spice

# Magic's netlist with each device's fingers joined, for the benches
extracted: layout
	$(SIGNOFF) extract signoff/rectifier.toml fathar_rectifier -D joined=
	$(PYTHON) layout/merge.py build/extracted/fathar_rectifier.spice build/extracted/fathar_rectifier_joined.spice

# ----------------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------------

receiver regulation wakeup model:
	$(SIGNOFF) sim -j 1 --samples 0 --out build/bench/$@ signoff/fathar.toml $@ --corner tt

# the start from rest has a configuration of its own, with slow_cold alone
startup:
	$(SIGNOFF) sim -j 1 --out build/bench/$@ signoff/startup.toml $@

# Whole macro from rest to power-good at every corner, outside CI, recorded in
# signoff/power_good_corners.md. A missed level is a result here, so the table
# script alone decides whether every figure came out.
power-good-corners:
	mkdir -p build/bench
	-$(SIGNOFF) sim -j 3 --out build/bench/power-good signoff/fathar.toml power_good --corner tt,slow_cold,fast_hot \
	  > build/bench/power-good.log
	$(PYTHON) benches/power_good_table.py build/bench/power-good.log > build/bench/power_good_corners.md
	mv build/bench/power_good_corners.md signoff/power_good_corners.md

# Regulation with 50 mismatch samples at tt, outside CI, recorded in
# signoff/montecarlo.md
montecarlo:
	mkdir -p build/bench
	-$(SIGNOFF) sim -j 3 --out build/bench/montecarlo signoff/fathar.toml regulation --corner tt --samples 50 \
	  > build/bench/montecarlo.log
	$(PYTHON) benches/montecarlo_table.py build/bench/montecarlo/spec/regulation > build/bench/montecarlo.md
	mv build/bench/montecarlo.md signoff/montecarlo.md

# Rectifier and limiter against load at tt, outside CI, recorded in
# signoff/load_curves.md. The page keeps the points that failed, and the
# target fails with the run.
curves:
	@mkdir -p build/bench; status=0; \
	$(SIGNOFF) sim -j 1 --samples 0 --out build/bench/load-curves signoff/fathar.toml load_curves --corner tt \
	  > build/bench/load-curves.log || status=$$?; \
	$(PYTHON) benches/load_curves_table.py build/bench/load-curves/spec/load_curves/tt > build/bench/load_curves.md \
	  && mv build/bench/load_curves.md signoff/load_curves.md || status=1; \
	exit $$status

# Block decks at the corner crossings, outside CI. The results page keeps the
# failures, and the target fails with the run.
crossings:
	@status=0; $(SIGNOFF) run crossings/crossings.toml -j 2 || status=$$?; \
	$(PYTHON) crossings/table.py build/signoff/crossings doc/crossings.rst || status=1; \
	exit $$status

# PNGs for the datasheet from the runs of make curves, make power-good-corners
# and make check, outside CI. Needs matplotlib and KLayout's Python module.
plots:
	$(PYTHON) doc/plots.py
	$(KLAYOUT_PYTHON) layout/picture.py

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build .pytest_cache
