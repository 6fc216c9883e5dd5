# drfl_pipe4's floorplan and taps, as the sky130hd flow draws them, with one unplaced drsdfp_1
read_lef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
read_lef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef
read_lef lef/drsdfp_1.lef
read_verilog tests/cases/block/one_pair.v
link_design one_pair
initialize_floorplan -die_area $::env(DIE_AREA) -core_area $::env(CORE_AREA) -site unithd
source $::env(FLOW_HOME)/platforms/sky130hd/tapcell.tcl
source block/gaps.tcl
