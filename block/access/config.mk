# Pin-access trial of the Hirail row cells on sky130hd

HIRAIL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
HIRAIL_CELLS = drsdfp_1 drxor2p_1 drxor2n_1 drbufp_1 drbufn_1

export DESIGN_NAME = access
export PLATFORM = sky130hd

export SYNTH_NETLIST_FILES = $(HIRAIL_ROOT)/block/access/access.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(HIRAIL_ROOT)/block/access/access.sdc

# our views
export ADDITIONAL_LEFS = $(foreach cell,$(HIRAIL_CELLS),$(HIRAIL_ROOT)/lef/$(cell).lef)
export ADDITIONAL_LIBS = $(HIRAIL_ROOT)/lib/hirail__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(foreach cell,$(HIRAIL_CELLS),$(HIRAIL_ROOT)/build/gds/$(cell).gds)

# floorplan
# The platform's taps stand 27.6 um apart in a row (13.8 um in the first and last rows),
# which leaves 59 sites between them for a register. The core is wide enough for such
# gaps in rows of both orientations.
export DIE_AREA = 0 0 70 40
export CORE_AREA = 4.6 5.44 65.32 35.36
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(HIRAIL_ROOT)/block/access/place.tcl

# keep our netlist as written
export PRE_FLOORPLAN_TCL = $(HIRAIL_ROOT)/block/access/dont_touch.tcl
export DONT_BUFFER_PORTS = 1
export SKIP_PIN_SWAP = 1
export SKIP_GATE_CLONING = 1

# repeatable runs
export NUM_CORES = 2
export OR_SEED = 1
