# Every net but the clock and scan enable is a rail at this point. This runs before the
# floorplan's own timing repair.
source [file join [file dirname [info script]] hold.tcl]
foreach net [get_nets *] {
  if {[get_full_name $net] ni {clk se}} {
    set_dont_touch $net
  }
}
