# Draw the V_SENSOR line and the LVPWR lead
#
# Draws V_SENSOR's lead, its pin and the shield reservations with the central block's sensor_line.tcl,
# then brings LVPWR from the top of ring_ptat's met2 strip on met2 straight up to the block pin LVPWR on
# the die's top edge. The lead is a special wire as wide as the strip, and it lies in the margin above
# the core, so no row cell stands under it.

source $::env(CENTRAL_DIR)/sensor_line.tcl

set block [ord::get_db_block]
set met2 [[ord::get_db_tech] findLayer met2]
set net [$block findNet LVPWR]
if { $net == "NULL" } {
  utl::error FLW 9621 "net LVPWR not found"
}

# find ring_ptat's strip
set strips {}
foreach iterm [$net getITerms] {
  foreach geometry [$iterm getGeometries] {
    lassign $geometry layer rect
    if { [$layer getName] == "met2" } {
      lappend strips [list [$rect xMin] [$rect yMin] [$rect xMax] [$rect yMax]]
    }
  }
}
if { [llength $strips] != 1 } {
  utl::error FLW 9622 "LVPWR has [llength $strips] met2 strips, expected ring_ptat's one"
}
lassign [lindex $strips 0] x1 y1 x2 y2
set core_top [[$block getCoreArea] yMax]
set die_top [[$block getDieArea] yMax]
if { $y2 != $core_top } {
  utl::error FLW 9623 "the LVPWR strip ends at y [ord::dbu_to_microns $y2] um, under the core's top edge at\
 [ord::dbu_to_microns $core_top] um"
}

# draw the lead and the pin
set wire [odb::dbSWire_create $net ROUTED]
odb::dbSBox_create $wire $met2 $x1 $y2 $x2 $die_top STRIPE
set bterm [odb::dbBTerm_create $net LVPWR]
$bterm setIoType INOUT
$bterm setSigType POWER
$bterm setSpecial
set pin [odb::dbBPin_create $bterm]
odb::dbBox_create $pin $met2 $x1 [expr { $die_top - ($x2 - $x1) }] $x2 $die_top
$pin setPlacementStatus FIRM
utl::info FLW 9624 "LVPWR lead at x [ord::dbu_to_microns [expr { ($x1 + $x2) / 2 }]] um from the strip at\
 y [ord::dbu_to_microns $y2] um to the die edge"
