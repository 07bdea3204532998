# ------------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the converter logic
# ------------------------------------------------------------------------------
# Read by $FLOW_HOME/Makefile through DESIGN_CONFIG, which must be an absolute
# path, so that every folder below can be found from it.

BRIPIPE_FLOW := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
BRIPIPE_ROOT := $(patsubst %/,%,$(dir $(BRIPIPE_FLOW)))

# ------------------------------------------------------------------------------
# design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = bripipe_logic
export DESIGN_NICKNAME    = bripipe_logic
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(BRIPIPE_ROOT)/rtl/*.sv))
export SDC_FILE           = $(BRIPIPE_FLOW)/bripipe_logic.sdc
export SYNTH_HDL_FRONTEND = slang

export WORK_HOME          = $(BRIPIPE_ROOT)/build/flow
export NUM_CORES          = 2
export OR_SEED            = 1

# The SDC sets its periods through variables, which the platform's own search
# for the ABC period cannot read. The scan clock is the faster one, and the
# lclk paths have 25 ns at least, so ABC maps for area.
export ABC_CLOCK_PERIOD_IN_PS = 5000
export ABC_AREA               = 1

# ------------------------------------------------------------------------------
# corners
# ------------------------------------------------------------------------------

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.15

# ------------------------------------------------------------------------------
# floorplan
# ------------------------------------------------------------------------------
# The power ring needs a core of at least 100 um, 20 um inside the die.

export DIE_AREA  = 0 0 380 380
export CORE_AREA = 20 20 360 360

export PLACE_DENSITY = 0.5

# ------------------------------------------------------------------------------
# clock tree
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the clock tree too.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# routing
# ------------------------------------------------------------------------------
# The platform's tracks miss the cells' grid of 0.48 by 0.42 um, which makes pin
# access slow. The flow sources its tracks from a file, so this one is written
# into the work folder whenever make reads this file.

define BRIPIPE_TRACK_LINES
make_tracks Metal1    -x_offset 0    -x_pitch 0.48 -y_offset 0    -y_pitch 0.42
make_tracks Metal2    -x_offset 0    -x_pitch 0.48 -y_offset 0    -y_pitch 0.42
make_tracks Metal3    -x_offset 0    -x_pitch 0.48 -y_offset 0    -y_pitch 0.42
make_tracks Metal4    -x_offset 0    -x_pitch 0.48 -y_offset 0    -y_pitch 0.42
make_tracks Metal5    -x_offset 0    -x_pitch 0.48 -y_offset 0    -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0
endef

$(shell mkdir -p $(WORK_HOME))
$(file >$(WORK_HOME)/tracks.tcl,$(BRIPIPE_TRACK_LINES))

# With FASTROUTE_TCL empty, the flow takes ROUTING_LAYER_ADJUSTMENT in place of
# the platform's script and its adjustment of 0.05.
export MAKE_TRACKS              = $(WORK_HOME)/tracks.tcl
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Decap cells break rule M1.b of the kit's DRC, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
