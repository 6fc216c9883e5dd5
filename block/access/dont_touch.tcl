# Set before the floorplan's own timing repair, which runs ahead of POST_FLOORPLAN_TCL.
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
