# ------------------------------------------------------------------------------
# Makefile  build, test and sign off bripipe
# ------------------------------------------------------------------------------

SHELL   := /bin/bash
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build convert test unit signoff pending clean

all: build

include $(wildcard mk/*.mk)

# ------------------------------------------------------------------------------
# build
# ------------------------------------------------------------------------------

build: rtl layout model-image

# ------------------------------------------------------------------------------
# main job
# ------------------------------------------------------------------------------

convert: build
	tclsh benches/static.tcl --corner tt --print-codes

# ------------------------------------------------------------------------------
# tests
# ------------------------------------------------------------------------------

unit:
	tclsh tests/measure.test
	tclsh tests/converter.test
	tclsh tests/calibration.test
	tclsh tests/deck.test
	tclsh tests/calibrate_stage3.test
	tclsh tests/plot.test

# Every configuration runs whole, and the pending list is printed whatever the
# verdicts, before the status is passed on. signoff takes more workers than the
# machine has cores, so the fourteen whole-converter runs start together
# instead of in two waves that leave cores idle.
SIGNOFF_JOBS := 16

test: build unit test-logic test-comparator test-mdac test-blocks test-flow
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config -j $(SIGNOFF_JOBS) || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

signoff:
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# simulation time (design review, case R5), by hand
# ------------------------------------------------------------------------------

.PHONY: timing

timing: build
	tclsh benches/timing.tcl --corner tt --dir build/timing
