# The two ports of every rail pair take neighbouring slots on the die's edge, in order, so that both
# rails leave the block the same way.

set_io_pin_constraint -group -order -pin_names {si si_n}
foreach bus {d k q} {
  for {set bit 0} {$bit < 4} {incr bit} {
    set_io_pin_constraint -group -order -pin_names [list "${bus}\[$bit\]" "${bus}_n\[$bit\]"]
  }
}
