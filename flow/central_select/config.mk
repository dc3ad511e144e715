# Central select block
#
# The hand netlist central_select.v on the edgetherm_hv platform, run with the flow in $FLOW_HOME by
# `make block` at the project's root.

DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = central_select
export DESIGN_NICKNAME = central
export PLATFORM = edgetherm_hv
export PLATFORM_DIR = $(abspath $(DESIGN_DIR)/../platform/edgetherm_hv)

# use the hand netlist as written
export SYNTH_NETLIST_FILES = $(DESIGN_DIR)/central_select.v
export VERILOG_FILES = $(DESIGN_DIR)/central_select.v
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# size the die
# Eight rows of 80 sites, one frontend a row. The core origin is a multiple of the site (0.48 um) in x
# and of the met1 pitch (0.37 um) in y, so that the cells' pins lie on the tracks of make_tracks.tcl.
export DIE_AREA = 0 0 48.00 40.70
export CORE_AREA = 4.80 4.07 43.20 36.63
export PLACE_DENSITY = 0.55

# keep the netlist
# Buffering ports or repairing the design would change the hand netlist, which must stay as written.
export DONT_BUFFER_PORTS = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_LAST_GASP = 1
export SKIP_GATE_CLONING = 1
export SKIP_PIN_SWAP = 1
export REMOVE_ABC_BUFFERS = 0

# fill with tap_1
# signoff/central.toml signs off the five central cells, and the routed block may hold no other, so the
# block fills its gaps with tap_1 instead of the platform's fill_1.
export FILL_CELLS = edgetherm_hv__tap_1

# run the design's hooks
export PRE_FLOORPLAN_TCL = $(DESIGN_DIR)/keep_netlist.tcl
export PRE_TAPCELL_TCL = $(DESIGN_DIR)/place_frontends.tcl
export POST_PDN_TCL = $(DESIGN_DIR)/sensor_line.tcl
export PRE_FINAL_REPORT_TCL = $(DESIGN_DIR)/sensor_shield.tcl

# keep the bottom edge for V_SENSOR
export PLACE_PINS_ARGS = -exclude bottom:*

# shield V_SENSOR
export SHIELD ?= 1
