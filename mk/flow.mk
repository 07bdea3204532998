# ------------------------------------------------------------------------------
# flow.mk  OpenROAD flow of the converter logic and its tests
# ------------------------------------------------------------------------------

.PHONY: flow test-flow

# stock ihp-sg13g2 flow into build/flow, then each corner's timing; prints
# violations, setup_slack_ns and hold_slack_ns
flow:
	tclsh flow/flow.tcl

# report reading on small excerpts, under a second
test-flow:
	tclsh tests/flow.test
