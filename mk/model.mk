# ------------------------------------------------------------------------------
# model.mk  real-number model of the converter
# ------------------------------------------------------------------------------

MODEL_SOURCES := model/bripipe_model.sv model/bripipe_model_run.sv
MODEL_BUILD   := build/model

.PHONY: model-image model model-yield plots corner-table

# the model and the logic on one record, run by the model and static benches
model-image: $(MODEL_BUILD)/bripipe_model_run.vvp

$(MODEL_BUILD)/bripipe_model_run.vvp: $(MODEL_SOURCES) $(LOGIC_RTL)
	mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -s bripipe_model_run -o $@ $(MODEL_SOURCES) $(LOGIC_RTL)

# the model bench at tt, by hand
model: build
	tclsh benches/model.tcl --corner tt --dir $(MODEL_BUILD)/tt

# calibrated codes and SNDR over 200 mismatch draws, by hand (about 40 minutes)
model-yield: model-image
	set -o pipefail; tclsh scripts/model_yield.tcl | tee build/model/yield.log

# the datasheet's curves from recorded runs; name them on the command line
STATIC_CODES ?= build/convert/tt/static.codes
TONE_CODES   ?= build/model/tt/tone.codes
SETTLE_DATA  ?= build/signoff/bripipe/spec/mdac1_settle/ff_cold/settle.txt

plots:
	tclsh scripts/plots.tcl $(STATIC_CODES) $(TONE_CODES) $(SETTLE_DATA)

# every row at every corner, from the values.csv of a signoff run
VALUES ?= build/signoff/bripipe/spec/values.csv
RUN    ?= a signoff run
corner-table:
	tclsh scripts/corner_table.tcl $(VALUES) "$(RUN)" doc/results_by_corner.rst
