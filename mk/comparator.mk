# ------------------------------------------------------------------------------
# comparator.mk  tests of the comparator bench
# ------------------------------------------------------------------------------

.PHONY: test-comparator

# threshold search on a behavioural stand-in, about 15 s
test-comparator:
	tclsh tests/comparator_search.test
