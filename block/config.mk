# drfl_pipe4 on the sky130hd platform, with the Hirail views added

HIRAIL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export HIRAIL_CELLS = drsdfp_1 drxor2p_1 drxor2n_1 drbufp_1 drbufn_1

export DESIGN_NAME = drfl_pipe4
export PLATFORM = sky130hd

export SYNTH_NETLIST_FILES = $(HIRAIL_ROOT)/block/drfl_pipe4.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(HIRAIL_ROOT)/block/drfl_pipe4.sdc

# our views
export ADDITIONAL_LEFS = $(foreach cell,$(HIRAIL_CELLS),$(HIRAIL_ROOT)/lef/$(cell).lef)
export ADDITIONAL_LIBS = $(HIRAIL_ROOT)/lib/hirail__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(foreach cell,$(HIRAIL_CELLS),$(HIRAIL_ROOT)/build/gds/$(cell).gds)

# floorplan
# Taps stand 27.6 um apart, staggered by 13.8 um from row to row, and 13.8 um apart in the
# first and last rows. A core of 151 sites leaves two 59-site gaps in every inner row, each
# of which takes one register pair. Eleven rows give 18 such gaps for the 12 pairs, and
# the sky130hd power grid needs the core at least that high.
export DIE_AREA = 0 0 80.04 40.8
export CORE_AREA = 5.52 5.44 74.98 35.36
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(HIRAIL_ROOT)/block/place.tcl
export IO_CONSTRAINTS = $(HIRAIL_ROOT)/block/io.tcl

# keep every rail pair as written
export PRE_FLOORPLAN_TCL = $(HIRAIL_ROOT)/block/dont_touch.tcl
export PRE_PDN_TCL = $(HIRAIL_ROOT)/block/release.tcl
export POST_PDN_TCL = $(HIRAIL_ROOT)/block/hold.tcl
export PRE_CTS_TCL = $(HIRAIL_ROOT)/block/release.tcl
export POST_CTS_TCL = $(HIRAIL_ROOT)/block/hold.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_PIN_SWAP = 1
export SKIP_GATE_CLONING = 1

# repeatable runs
export NUM_CORES = 2
export OR_SEED = 1
