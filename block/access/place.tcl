# Fix the four registers, one in each orientation a row can hold (N and FN in N rows,
# FS and S in FS rows), so that the router meets drsdfp_1 in every one of them
# whatever the placer and the mirroring pass would do. Each goes at the left end of the
# lowest free span that fits it, and the taps are the only cells placed so far.
# LOCKED is FIXED in DEF.

proc free_start {block row width} {
  set box [$row getBBox]
  set taken {}
  foreach inst [$block getInsts] {
    if {[$inst getPlacementStatus] in {NONE UNPLACED}} {
      continue
    }
    set cell [$inst getBBox]
    if {[$cell yMin] >= [$box yMax] || [$cell yMax] <= [$box yMin]} {
      continue
    }
    lappend taken [list [$cell xMin] [$cell xMax]]
  }

  set x [$box xMin]
  foreach span [lsort -integer -index 0 $taken] {
    lassign $span left right
    if {$left - $x >= $width} {
      return $x
    }
    set x [expr {max($x, $right)}]
  }
  if {[$box xMax] - $x >= $width} {
    return $x
  }
  return -1
}

proc fix_in_row {name row_orient orient} {
  set block [ord::get_db_block]
  set inst [$block findInst $name]
  if {$inst eq "NULL"} {
    error "no instance $name"
  }
  set width [[$inst getMaster] getWidth]
  set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]

  foreach row $rows {
    if {[$row getOrient] ne $row_orient} {
      continue
    }
    set x [free_start $block $row $width]
    if {$x < 0} {
      continue
    }
    $inst setOrient $orient
    $inst setLocation $x [[$row getBBox] yMin]
    $inst setPlacementStatus LOCKED
    puts "access: $name fixed at ($x [[$row getBBox] yMin]) $orient in [$row getName]"
    return
  }
  error "no $row_orient row has room for $name"
}

fix_in_row rd0 R0 R0
fix_in_row rd1 MX MX
fix_in_row rd2 R0 MY
fix_in_row rd3 MX R180
