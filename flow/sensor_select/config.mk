# Sensor select block
#
# The hand netlist sensor_select.v on the edgetherm_hv platform, run with the flow in $FLOW_HOME by
# `make block` at the project's root, once with SHIELD=1 and once with SHIELD=0. Its own hooks run the
# central select block's, in flow/central_select, and add the ring pair, LVPWR and the top edge's pins.

DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export CENTRAL_DIR := $(abspath $(DESIGN_DIR)/../central_select)

export DESIGN_NAME = sensor_select
export DESIGN_NICKNAME = sensor
export PLATFORM = edgetherm_hv
export PLATFORM_DIR = $(abspath $(DESIGN_DIR)/../platform/edgetherm_hv)

# use the hand netlist as written
export SYNTH_NETLIST_FILES = $(DESIGN_DIR)/sensor_select.v
export VERILOG_FILES = $(DESIGN_DIR)/sensor_select.v
export SDC_FILE = $(CENTRAL_DIR)/constraint.sdc

# size the die
# Thirteen rows of 80 sites, the frontend column in rows 4 to 11 with the decoder below and beside it,
# and ro_ptat in row 12 at the top. The core origin is a multiple of the site (0.48 um) in x and of the met1 pitch
# (0.37 um) in y, so that the cells' pins lie on the tracks of make_tracks.tcl.
export DIE_AREA = 0 0 48.00 61.05
export CORE_AREA = 4.80 4.07 43.20 56.98
export PLACE_DENSITY = 0.55

# place the frontend column
# The column stands at site 50, so that V_SENSOR runs at x 29.52 um, midway between the met4 straps
# of pdn.tcl at 22.80 and 34.80 um, and has decoder cells on both sides.
export FRONTEND_FIRST_ROW = 4
export FRONTEND_COLUMN_SITE = 50

# place the ring pair
# ro_ctat stands in row 11 beside frontend7 and ro_ptat in row 12, the top row, both at site 1 beside
# the row's first tap. They end 8.4 um left of V_SENSOR, and ro_ptat's LVPWR strip ends at the core's
# top edge. With both rings in rows 10 and 11 of a twelve-row die the unshielded routing's coupling
# error came out smaller than the shielded one's, and the comparison of doc/studies/block-coupling.md
# failed, so the die has a thirteenth row.
export RING_FIRST_ROW = 11
export RING_COLUMN_SITE = 1

# keep the netlist
# Buffering ports or repairing the design would change the hand netlist, which must stay as written.
export DONT_BUFFER_PORTS = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_LAST_GASP = 1
export SKIP_GATE_CLONING = 1
export SKIP_PIN_SWAP = 1
export REMOVE_ABC_BUFFERS = 0

# run the hooks
export PRE_FLOORPLAN_TCL = $(DESIGN_DIR)/keep_netlist.tcl
export PRE_TAPCELL_TCL = $(DESIGN_DIR)/place_rings.tcl
export POST_PDN_TCL = $(DESIGN_DIR)/lvpwr_lead.tcl
export PRE_IO_PLACEMENT_TCL = $(DESIGN_DIR)/pin_sides.tcl
export PRE_FINAL_REPORT_TCL = $(CENTRAL_DIR)/sensor_shield.tcl
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/extract_line.tcl

# extract with the sky130hd rules
# The block routes on the same kit metal stack as the sky130hd platform, so its OpenRCX rules hold.
# The name is the hook's own, because RCX_RULES would also make the final report extract and run the
# IR drop analysis.
export LINE_RCX_RULES = $(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules

# put the pins on the bottom and top edges
# The address comes from the remote backend with the sensor line, so its pins lie on the bottom edge,
# left of V_SENSOR. The ring pair's pins lie on the top edge over the rings, right of the LVPWR lead at
# x 6.48 um. pin_sides.tcl holds each group to its edge.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:* -exclude bottom:24-48 -exclude top:0-8 -exclude top:22-48

# shield V_SENSOR
export SHIELD ?= 1
