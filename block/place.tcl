# Register pairs go into the tap gaps of the inner rows, one pair a gap, before global
# placement. Each gap is the span between two taps (or a tap and the row's end) that is at
# least a pair wide. The pair is centred in it and fixed, so that the placer and the
# mirroring pass leave it there. The rows are counted from the bottom, and the first and
# last rows, whose taps are too close for a pair, are never used.

proc tap_gaps {block row width} {
  set box [$row getBBox]
  set taps {}
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne $::env(TAP_CELL_NAME)} {
      continue
    }
    set cell [$inst getBBox]
    if {[$cell yMin] != [$box yMin]} {
      continue
    }
    lappend taps [list [$cell xMin] [$cell xMax]]
  }

  set gaps {}
  set x [$box xMin]
  foreach tap [lsort -integer -index 0 $taps] {
    lassign $tap left right
    if {$left - $x >= $width} {
      lappend gaps [list $x $left]
    }
    set x $right
  }
  if {[$box xMax] - $x >= $width} {
    lappend gaps [list $x [$box xMax]]
  }
  return $gaps
}

proc place_pair {name row_index gap_index orient} {
  set block [ord::get_db_block]
  set inst [$block findInst $name]
  if {$inst eq "NULL"} {
    error "place: no instance $name"
  }
  set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]
  if {$row_index < 1 || $row_index > [llength $rows] - 2} {
    error "place: row $row_index is not an inner row"
  }
  set row [lindex $rows $row_index]
  set width [[$inst getMaster] getWidth]
  set gaps [tap_gaps $block $row $width]
  if {$gap_index >= [llength $gaps]} {
    error "place: row $row_index has [llength $gaps] gaps for a $name, and $name needs gap $gap_index"
  }

  lassign [lindex $gaps $gap_index] left right
  set site [[$row getSite] getWidth]
  set x [expr {$left + (($right - $left - $width) / $site / 2) * $site}]
  $inst setOrient $orient
  $inst setLocation $x [[$row getBBox] yMin]
  $inst setPlacementStatus LOCKED
  puts "place: $name in row $row_index gap $gap_index at ($x [[$row getBBox] yMin]) $orient"
}

# Rows 1, 3, 5 and 7 are flipped (FS), so a pair there is MX or R180.
# data pairs
place_pair rd0 1 0 MX
place_pair rd1 1 1 R180
place_pair rd2 2 0 R0
place_pair rd3 2 1 MY

# operand pairs
place_pair rk0 3 0 MX
place_pair rk1 3 1 R180
place_pair rk2 4 0 R0
place_pair rk3 4 1 MY

# output pairs
place_pair ro0 7 0 MX
place_pair ro1 7 1 R180
place_pair ro2 8 0 R0
place_pair ro3 8 1 MY
