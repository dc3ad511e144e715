# Place the frontends and the ring pair
#
# Fixes the frontend column with the central block's place_frontends.tcl, then ring_ctat in row
# RING_FIRST_ROW and ring_ptat in the row above it, both at site RING_COLUMN_SITE. Each ring takes its
# row's orientation. ring_ptat must stand in the top row, so that its LVPWR strip ends at the core's top
# edge, where lvpwr_lead.tcl joins it to the LVPWR pin.

source $::env(CENTRAL_DIR)/place_frontends.tcl

set block [ord::get_db_block]
set first_row $::env(RING_FIRST_ROW)
set column_site $::env(RING_COLUMN_SITE)

# sort the rows from the bottom
set rows [lsort -integer -index 0 [lmap row [$block getRows] { list [lindex [$row getOrigin] 1] $row }]]
if { [llength $rows] != $first_row + 2 } {
  utl::error FLW 9611 "the core has [llength $rows] rows, and the ring pair from row $first_row wants\
 [expr { $first_row + 2 }], ring_ptat in the top one"
}

# fix one ring a row
foreach name {ring_ctat ring_ptat} offset {0 1} {
  set row [lindex $rows [expr { $first_row + $offset }] 1]
  set inst [$block findInst $name]
  if { $inst == "NULL" } {
    utl::error FLW 9612 "instance $name not found"
  }
  lassign [$row getOrigin] x y
  set x [expr { $x + $column_site * [[$row getSite] getWidth] }]
  $inst setOrient [$row getOrient]
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  utl::info FLW 9613 "$name at ([ord::dbu_to_microns $x], [ord::dbu_to_microns $y]) [$row getOrient]"
}
