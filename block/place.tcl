# Register pairs go into the tap gaps of the inner rows, one pair a gap, before global
# placement. Each gap is the span between two taps (or a tap and the row's end) that is at
# least a pair wide. The pair is centred in it and fixed, so that the placer and the
# mirroring pass leave it there. The rows are counted from the bottom, and the first and
# last rows, whose taps are too close for a pair, are never used.

source [file join [file dirname [info script]] gaps.tcl]

count_gaps drsdfp_1 [llength [get_cells -filter "ref_name == drsdfp_1" *]]

# Rows 1, 3, 5 and 7 are flipped (FS), so a pair there is MX or R180. The scan chain snakes: it
# crosses a row from left to right, steps up a row on the same side and crosses back, so that every
# other link is a short one between neighbouring rows.

# data pairs
place_pair rd0 1 0 MX
place_pair rd1 1 1 R180
place_pair rd2 2 1 MY
place_pair rd3 2 0 R0

# operand pairs
place_pair rk0 3 0 MX
place_pair rk1 3 1 R180
place_pair rk2 4 1 MY
place_pair rk3 4 0 R0

# output pairs
place_pair ro0 7 0 MX
place_pair ro1 7 1 R180
place_pair ro2 8 1 MY
place_pair ro3 8 0 R0
