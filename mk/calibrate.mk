# ------------------------------------------------------------------------------
# calibrate.mk  hand-run calibration benches, not part of CI
# ------------------------------------------------------------------------------

CORNER ?= tt
RELTOL ?= 5e-3

.PHONY: stage3-cal

# stage-3 weights through stages 4 to 6 and the flash, about 10 CPU minutes:
# make stage3-cal CORNER=ss_cold RELTOL=1e-3
stage3-cal:
	tclsh benches/calibrate_stage3.tcl --corner $(CORNER) --reltol $(RELTOL)

.PHONY: flash2

# flash thresholds and dither steps at one corner, about a minute; OPTIONS
# replaces the block benches' simulator options:
# make flash2 CORNER=ss_cold OPTIONS="method=trap reltol=5e-3 xmu=0.4"
flash2:
	tclsh scripts/run_deck.tcl --corner $(CORNER) --deck benches/flash2.sp --options "$(OPTIONS)"
