# Keep the hand netlist
#
# Marks every instance and net dont_touch before the floorplan, so that dead-logic removal, buffer
# removal and repair leave the block's hand netlist as written. The frontends drive no output port, so
# dead-logic removal would otherwise take them out.
#
# global_connect skips a dont_touch instance, so the supplies are connected here first, by the rules of
# the platform's pdn.tcl.

set block [ord::get_db_block]

# connect the supplies
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

# mark every instance
foreach inst [$block getInsts] {
  $inst setDoNotTouch 1
}

# mark every signal net
# The supply nets stay free, because the power grid and the taps join them later.
set signal_count 0
foreach net [$block getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  $net setDoNotTouch 1
  incr signal_count
}
utl::info FLW 9101 "kept [llength [$block getInsts]] instances and $signal_count signal nets"
