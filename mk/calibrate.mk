# ------------------------------------------------------------------------------
# calibrate.mk  hand-run calibration benches, not part of CI
# ------------------------------------------------------------------------------

CORNER ?= tt
RELTOL ?= 5e-3
WHOLE  ?=

.PHONY: stage3-cal flash2

# stage-3 weights read through stages 4 to 6 and the flash, about 6 CPU
# minutes, or through the whole converter and its logic with WHOLE=1, about
# 11 at reltol=5e-3:
# make stage3-cal CORNER=ss_cold RELTOL=1e-3
# make stage3-cal CORNER=ss_cold WHOLE=1
stage3-cal: rtl
	tclsh benches/calibrate_stage3.tcl --corner $(CORNER) --reltol $(RELTOL) $(if $(WHOLE),--whole)

# flash thresholds and dither steps at one corner, about two minutes; OPTIONS
# is added to the block benches' simulator options:
# make flash2 CORNER=ss_cold OPTIONS="method=trap reltol=5e-3 xmu=0.4"
flash2:
	tclsh scripts/run_deck.tcl --corner $(CORNER) --deck benches/flash2.sp --options "$(OPTIONS)"
