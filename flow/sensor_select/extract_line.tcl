# Extract the V_SENSOR line
#
# Extracts the routed block with OpenRCX and writes sensor_line.spef into the results folder, with
# V_SENSOR's coupling to every net of the block's routing. It runs after the final report, when
# 6_final.odb and the DEF for the GDS are written, so the changes below never reach them.
#
# OpenRCX extracts regular wires only, and V_SENSOR is a special net whose met2 lead is a special wire.
# The hook therefore clears the net's special flag and gives it one regular met2 wire of the lead's
# width over the lead and the frontends' joined strips, from the pin up to the top of the column.
# Every supply wire, the VGND shields too, stays special, and OpenRCX grounds its coupling.
#
# LINE_RCX_RULES names the extraction rules. The coupling threshold is 0, because the default of
# 0.1 fF would ground every coupling to V_SENSOR that is smaller, and their sum is what counts.

set block [ord::get_db_block]
set met2 [[ord::get_db_tech] findLayer met2]
set net [$block findNet V_SENSOR]
if { $net == "NULL" } {
  utl::error FLW 9501 "net V_SENSOR not found"
}
if { ![info exists ::env(LINE_RCX_RULES)] || ![file readable $::env(LINE_RCX_RULES)] } {
  utl::error FLW 9502 "LINE_RCX_RULES names no readable extraction rules file"
}

# collect the lead and the strips
set boxes {}
foreach wire [$net getSWires] {
  foreach sbox [$wire getWires] {
    if { ![$sbox isVia] && [[$sbox getTechLayer] getName] == "met2" } {
      lappend boxes [list [$sbox xMin] [$sbox yMin] [$sbox xMax] [$sbox yMax]]
    }
  }
}
foreach iterm [$net getITerms] {
  foreach geometry [$iterm getGeometries] {
    lassign $geometry layer rect
    if { [$layer getName] == "met2" } {
      lappend boxes [list [$rect xMin] [$rect yMin] [$rect xMax] [$rect yMax]]
    }
  }
}
if { [llength $boxes] == 0 } {
  utl::error FLW 9503 "V_SENSOR has no met2 lead or strip"
}

# check that they form one vertical line
set boxes [lsort -integer -index 1 $boxes]
lassign [lindex $boxes 0] x1 bottom x2 top
foreach box $boxes {
  lassign $box box_x1 box_y1 box_x2 box_y2
  if { $box_x1 != $x1 || $box_x2 != $x2 } {
    utl::error FLW 9504 "V_SENSOR met2 box at x [ord::dbu_to_microns $box_x1] um is off the line"
  }
  if { $box_y1 > $top } {
    utl::error FLW 9505 "V_SENSOR line has a gap at y [ord::dbu_to_microns $top] um"
  }
  set bottom [expr { min($bottom, $box_y1) }]
  set top [expr { max($top, $box_y2) }]
}

# give the net one regular wire
set rule [odb::dbTechNonDefaultRule_create $block v_sensor_line]
set layer_rule [odb::dbTechLayerRule_create $rule $met2]
$layer_rule setWidth [expr { $x2 - $x1 }]
$net clearSpecial
foreach wire [$net getSWires] {
  odb::dbSWire_destroy $wire
}
set x [expr { ($x1 + $x2) / 2 }]
set encoder [odb::dbWireEncoder]
$encoder begin [odb::dbWire_create $net]
$encoder newPath $met2 ROUTED $layer_rule
$encoder addPoint $x $bottom
$encoder addBTerm [$block findBTerm V_SENSOR]
$encoder addPoint $x $top
$encoder end
utl::info FLW 9506 "V_SENSOR line at x [ord::dbu_to_microns $x] um from y [ord::dbu_to_microns $bottom]\
 to [ord::dbu_to_microns $top] um"

# extract and write the SPEF
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(LINE_RCX_RULES) -coupling_threshold 0
write_spef $::env(RESULTS_DIR)/sensor_line.spef
utl::info FLW 9507 "wrote $::env(RESULTS_DIR)/sensor_line.spef"
