# ----------------------------------------------------------------------------
# Makefile  builds, simulates and signs off tinycapratio
# ----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIG  := signoff/tinycapratio.toml
CORNER  ?= tt
JOBS    ?= 1

.PHONY: all sim test pytest cases layout cosim flow signoff cost records plots bench counter reset counter-fault review coupling pulling lock mode-change taps timestep beat conversion gradient crossings clean

all: test

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------
# The channel and counter read a 2.6 pF electrode at tt and print both
# words, both periods, the ratio and the reading.
sim: layout cosim
	$(SIGNOFF) sim $(CONFIG) function --corner $(CORNER)

# One bench at one corner, e.g. make bench BENCH=gain CORNER=ss_cold
bench: layout cosim
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Counter logic
# ----------------------------------------------------------------------------
# Self-checking testbench and reset test of rtl/tcr_counter.sv in Icarus
counter: layout
	$(SIGNOFF) sim $(CONFIG) counter --corner tt

reset: layout
	$(SIGNOFF) sim $(CONFIG) reset --corner tt

# The planted counter fault, caught by the counter's row alone
counter-fault:
	$(SIGNOFF) run review/counter_fault.toml --only faults -v -j 1

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
cases:
	$(PYTHON) tests/cases/make_cases.py
	git diff --exit-code -- tests/cases

pytest:
	$(PYTHON) -m pytest -q tests

# signoff stops judging the channel's rows at the locked step row (see
# signoff/pending), so table_check reads the status of every row from the
# run's own table and fails on a miss that is not pending.
signoff: layout cosim
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	$(PYTHON) -m tinycapratio.table_check $(CONFIG) build/signoff/tinycapratio/spec/table.md signoff/pending || status=1; \
	exit $$status

test: cases pytest cosim signoff cost

# CPU time of every deck of the last sign-off runs, from their run logs
NAMES := $(basename $(notdir $(filter-out %.limits.toml,$(CONFIGS))))

COST_CORNERS := tt,ss_cold,ff_hot,ss_cold_rc_low,ss_hot_rc_high,ss_hot_rc_low,ff_hot_low_supply

cost:
	$(PYTHON) -m tinycapratio.cost --corners $(COST_CORNERS) $(foreach name,$(NAMES),build/signoff/$(name)/spec) \
	  $(wildcard $(foreach name,$(NAMES),build/signoff/$(name)/faults/*/run/spec))

# ----------------------------------------------------------------------------
# Model records
# ----------------------------------------------------------------------------
# Linearity, resolution against periods, and the supply and ripple shifts
# that the model predicts, from the last sign-off run of the channel
records:
	$(PYTHON) -m tinycapratio.records --spec build/signoff/tinycapratio/spec --out build/records/records.md

# The datasheet's curves in doc, from the same run (needs matplotlib)
plots:
	$(PYTHON) -m tinycapratio.records --spec build/signoff/tinycapratio/spec --out build/records/records.md --plots doc

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# The matched core's GDS in build/gds and its picture in doc.
layout:
	$(PYTHON) layout/tcr_core.py

# ----------------------------------------------------------------------------
# Counter flow
# ----------------------------------------------------------------------------
# Stock ORFS on sky130hd into build/flow, slow and fast corner timing, then
# the routed picture in doc
flow:
	flow/run.sh
	$(PYTHON) flow/layout_image.py

# ----------------------------------------------------------------------------
# Counter for co-simulation
# ----------------------------------------------------------------------------
# The counter in its bench wrapper, compiled by Icarus for d_cosim at each
# period count that a deck runs (17 in the function deck, 128 in the full
# conversion). A deck names its file as $ROOT/build/cosim/counter_N.vvp.
IVERILOG     ?= iverilog
COSIM_SOURCE := bench/counter_cosim.sv rtl/tcr_counter.sv
COSIM_COUNTS := 17 128

cosim: $(foreach count,$(COSIM_COUNTS),build/cosim/counter_$(count).vvp)

build/cosim/counter_%.vvp: $(COSIM_SOURCE)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s counter_cosim -P counter_cosim.PERIODS=$* -o $@ $(COSIM_SOURCE)

# ----------------------------------------------------------------------------
# Design review runs
# ----------------------------------------------------------------------------
review: coupling pulling lock mode-change taps timestep beat

coupling: layout
	$(SIGNOFF) sim review/review.toml coupling --corner $(CORNER)

pulling: layout
	$(SIGNOFF) sim review/review.toml pulling --corner $(CORNER)

# Period difference and phase from a half-period start, about 15 periods
lock: layout
	$(SIGNOFF) sim review/review.toml lock --corner $(CORNER)

mode-change: layout
	$(SIGNOFF) sim review/review.toml mode_change --corner $(CORNER)

taps: layout
	$(SIGNOFF) sim review/review.toml taps --corner $(CORNER)

timestep: layout
	$(SIGNOFF) sim review/review.toml timestep --corner $(CORNER)

beat: layout
	$(SIGNOFF) sim review/review.toml beat --corner $(CORNER)

# Full 128-period conversion of the channel and counter, 15 to 25 minutes,
# then the CPU time of its transient
conversion: layout cosim
	$(SIGNOFF) sim review/review.toml conversion --corner $(CORNER) --out build/conversion/$(CORNER)
	@grep -h "Total analysis time" build/conversion/$(CORNER)/spec/conversion/$(CORNER)/run.log

# Reading shift for a threshold gradient of 1 uV/um across the matched
# fingers at their drawn positions, at tt, with the earlier arrangement
gradient: layout
	$(SIGNOFF) sim review/review.toml gradient --corner tt -j 2 --out build/gradient

# ----------------------------------------------------------------------------
# Crossing corners
# ----------------------------------------------------------------------------
# Every bench of review/crossings.toml at tt and at each crossing corner,
# collected in build/crossings/table.md. JOBS=2 runs two at once.
crossings: layout
	SIGNOFF=$(SIGNOFF) $(PYTHON) review/crossings.py --jobs $(JOBS)

# Test step designs, capacitor survey and MIM corner factor at each corner,
# e.g. make step-options STEP_CORNERS="ss_cold_cap_low ff_hot_cap_high"
STEP_CORNERS ?= tt ss_cold ff_hot

.PHONY: step-options
step-options:
	@status=0; for corner in $(STEP_CORNERS); do \
	  $(SIGNOFF) sim review/step.toml step_options --corner $$corner --out build/step_options/$$corner || status=1; \
	  $(SIGNOFF) sim review/step.toml cap_corners --corner $$corner --out build/cap_corners/$$corner || status=1; \
	  $(SIGNOFF) sim review/step.toml mim_factor --corner $$corner --out build/mim_factor/$$corner || status=1; \
	done; exit $$status

clean:
	rm -rf build
