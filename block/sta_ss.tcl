# Timing of the routed drfl_pipe4 at ss, with the flow's parasitics. The sky130hd platform carries
# the kit's tt Liberty only, so the flow's own reports are at tt.
# Run from the repository's root: sta -no_init -exit block/sta_ss.tcl
set results build/block/results/sky130hd/drfl_pipe4/base

read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty lib/hirail__ss_100C_1v60.lib
read_verilog $results/6_final.v
link_design drfl_pipe4
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_check_types -max_slew -max_capacitance -violators
