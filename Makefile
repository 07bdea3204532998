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

# The tests, side by side with each one's output kept together, and every
# configuration run whole all start at once. The first configuration prints as
# it goes; the tests and the other configurations print when it ends. The
# pending list is printed whatever the verdicts, before the status is passed
# on. signoff takes more workers than the machine has cores, so the fourteen
# whole-converter runs start together instead of in two waves that leave cores
# idle. The tests' make is called by name, not as $(MAKE), so that
# `make -n test` starts no sign-off.
SIGNOFF_JOBS := 16
TESTS        := unit test-logic test-comparator test-mdac test-blocks test-flow
FIRST        := $(firstword $(CONFIGS))
OTHERS       := $(wordlist 2,$(words $(CONFIGS)),$(CONFIGS))

test: build
	@status=0; \
	( make --no-print-directory -j 8 -O $(TESTS) > build/tests.log 2>&1; \
	  echo $$? > build/tests.status ) & \
	for config in $(OTHERS); do \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config -j $(SIGNOFF_JOBS) > build/signoff-$$name.log 2>&1; \
	      echo $$? > build/signoff-$$name.status ) & \
	done; \
	signoff run $(FIRST) -j $(SIGNOFF_JOBS) || status=1; \
	wait; \
	for name in tests $(patsubst signoff/%.toml,signoff-%,$(OTHERS)); do \
	    cat build/$$name.log; \
	    test "$$(cat build/$$name.status 2>/dev/null)" = 0 || status=1; \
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
