# Freeze pass cells and their neighbours
# The resizer must not buffer a pass output or resize the sg13g2_inv_1 that drives or restores a BAGEL pin,
# because only sg13g2_inv_1 is an allowed driver and each pass output carries one inverter as its whole load.

# Connect the supplies first
# global_connect skips every instance marked dont_touch, so the platform's pdn.tcl would leave their
# VDD and VSS pins open. These are the platform's own two rules, applied before the freeze.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set block [ord::get_db_block]
set frozen 0
foreach inst [$block getInsts] {
  if {![string match bagel_* [[$inst getMaster] getName]]} {
    continue
  }
  $inst setDoNotTouch 1
  incr frozen

  # mark its signal nets and every cell on them
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net == "NULL" || [$net getSigType] in {POWER GROUND}} {
      continue
    }
    $net setDoNotTouch 1
    foreach other [$net getITerms] {
      [$other getInst] setDoNotTouch 1
    }
  }
}
if {$frozen == 0} {
  error "dont_touch.tcl: the block holds no BAGEL cell"
}
puts "dont_touch.tcl: $frozen BAGEL cells frozen with their nets and neighbours"

# Check the supplies of every frozen cell
foreach inst [$block getInsts] {
  if {![$inst isDoNotTouch]} {
    continue
  }
  foreach iterm [$inst getITerms] {
    if {[[$iterm getMTerm] getSigType] in {POWER GROUND} && [$iterm getNet] == "NULL"} {
      error "dont_touch.tcl: [$inst getName] pin [[$iterm getMTerm] getName] has no supply net"
    }
  }
}
