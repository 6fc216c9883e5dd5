# Tap gaps of a floorplan's rows, and register pairs placed in them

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
  set rows [inner_rows $block]
  if {$row_index < 1 || $row_index > [llength $rows]} {
    error "place: row $row_index is not an inner row"
  }
  set row [lindex $rows [expr {$row_index - 1}]]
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

proc inner_rows {block} {
  set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]
  return [lrange $rows 1 end-1]
}

# The floorplan must hold a gap for every pair.
proc count_gaps {master pairs} {
  set block [ord::get_db_block]
  set width [[[ord::get_db] findMaster $master] getWidth]
  set count 0
  foreach row [inner_rows $block] {
    incr count [llength [tap_gaps $block $row $width]]
  }
  puts "place: $count tap gaps in the inner rows take a $master, for $pairs pairs"
  if {$count < $pairs} {
    error "place: $count tap gaps for $pairs pairs"
  }
}
