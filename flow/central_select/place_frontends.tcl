# Place the frontend column
#
# Fixes frontend0 to frontend7 in one column, one a row upwards from row FRONTEND_FIRST_ROW (0, the
# bottom row, when unset), at site FRONTEND_COLUMN_SITE of each row (1 when unset, right of the row
# start where tap_1 goes). Each frontend takes its row's orientation, R0 or MX, so every V_SENSOR met2
# strip keeps x at v_sensor_x in the cell and the strips of abutting rows join into one line.

set block [ord::get_db_block]
set frontend_count 8
set first_row [expr { [info exists ::env(FRONTEND_FIRST_ROW)] ? $::env(FRONTEND_FIRST_ROW) : 0 }]
set column_site [expr { [info exists ::env(FRONTEND_COLUMN_SITE)] ? $::env(FRONTEND_COLUMN_SITE) : 1 }]

# sort the rows from the bottom
set rows [lsort -integer -index 0 [lmap row [$block getRows] { list [lindex [$row getOrigin] 1] $row }]]
if { [llength $rows] < $first_row + $frontend_count } {
  utl::error FLW 9201 "[llength $rows] rows hold no column of $frontend_count frontends from row $first_row"
}

# fix one frontend a row
for { set index 0 } { $index < $frontend_count } { incr index } {
  set row [lindex $rows [expr { $first_row + $index }] 1]
  set inst [$block findInst "frontend$index"]
  if { $inst == "NULL" } {
    utl::error FLW 9202 "instance frontend$index not found"
  }
  lassign [$row getOrigin] x y
  set site_width [[$row getSite] getWidth]
  $inst setOrient [$row getOrient]
  $inst setLocation [expr { $x + $column_site * $site_width }] $y
  $inst setPlacementStatus FIRM
  utl::info FLW 9203 "frontend$index at ([ord::dbu_to_microns [expr { $x + $column_site * $site_width }]],\
 [ord::dbu_to_microns $y]) [$row getOrient]"
}
