# ============================================================================
# Makefile    Fathar tests, sign-off and design runs
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: check test signoff pending receiver crossings lock clean

# ----------------------------------------------------------------------------
# Test
# ----------------------------------------------------------------------------

check: test signoff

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
# Design runs
# ----------------------------------------------------------------------------

receiver:
	$(SIGNOFF) sim signoff/fathar.toml receiver --corner tt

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
