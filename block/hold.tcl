# dont_touch on every instance of our cells
foreach master $::env(HIRAIL_CELLS) {
  set cells [get_cells -quiet -filter "ref_name == $master" *]
  if {[llength $cells] > 0} {
    set_dont_touch $cells
  }
}
