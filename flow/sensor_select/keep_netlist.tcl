# Keep the netlist with LVPWR
#
# Adds the global connection of ro_ptat's LVPWR pin to the power net LVPWR, then runs the central block's
# keep_netlist.tcl, whose global_connect makes it before every instance is marked dont_touch. The central
# block keeps its own hook, because add_global_connection creates its net and would give that block an
# empty LVPWR.

# connect LVPWR
add_global_connection -net {LVPWR} -inst_pattern {.*} -pin_pattern {^LVPWR$} -power

# keep the netlist
source $::env(CENTRAL_DIR)/keep_netlist.tcl

# check the connection
set lvpwr_pins [llength [[[ord::get_db_block] findNet LVPWR] getITerms]]
if { $lvpwr_pins != 1 } {
  utl::error FLW 9601 "LVPWR reaches $lvpwr_pins pins, expected ro_ptat's one"
}
utl::info FLW 9602 "LVPWR connected to ro_ptat"
