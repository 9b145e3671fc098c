# ----------------------------------------------------------------------------
# Makefile  builds, simulates and signs off tinycapratio
# ----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIG  := signoff/tinycapratio.toml
CORNER  ?= tt

.PHONY: all sim test pytest cases signoff bench review coupling pulling mode-change clean

all: test

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------
# The channel reads a 2.6 pF electrode at tt and prints both periods, the
# ratio and the reading in fF.
sim:
	$(SIGNOFF) sim $(CONFIG) function --corner $(CORNER)

# One bench at one corner, e.g. make bench BENCH=gain CORNER=ss_cold
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
cases:
	$(PYTHON) tests/cases/make_cases.py
	git diff --exit-code -- tests/cases

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: cases pytest signoff

# ----------------------------------------------------------------------------
# Design review runs
# ----------------------------------------------------------------------------
review: coupling pulling mode-change

coupling:
	$(SIGNOFF) sim review/review.toml coupling --corner $(CORNER)

pulling:
	$(SIGNOFF) sim review/review.toml pulling --corner $(CORNER)

mode-change:
	$(SIGNOFF) sim review/review.toml mode_change --corner $(CORNER)

clean:
	rm -rf build
