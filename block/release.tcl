# Global connection skips a dont_touch instance (ODB-0383) and CTS may not reconnect its
# CLK pin (ODB-0370), so the PDN and CTS steps release our instances and hold.tcl
# holds them again after the step.
foreach master $::env(HIRAIL_CELLS) {
  set cells [get_cells -quiet -filter "ref_name == $master" *]
  if {[llength $cells] > 0} {
    unset_dont_touch $cells
  }
}
