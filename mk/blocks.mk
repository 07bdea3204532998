# ------------------------------------------------------------------------------
# blocks.mk  block runs for the model's parameters
# ------------------------------------------------------------------------------

BLOCKS_DIR ?= build/blocks/tt
HEADER     ?=
NETLIST    ?=

.PHONY: blocks test-blocks

# every block run at tt, then the parameter file; HEADER and NETLIST take a
# signoff run's header and extracted cells in place of the typical header:
# make blocks HEADER=path/header.spice NETLIST=path/cells.spice BLOCKS_DIR=build/blocks/tt_extracted
blocks:
	tclsh benches/blocks.tcl --corner tt --dir $(BLOCKS_DIR) $(if $(HEADER),--header $(HEADER)) $(if $(NETLIST),--netlist $(NETLIST))

test-blocks:
	tclsh tests/blocks.test
