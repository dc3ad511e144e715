# edgetherm_hv ORFS platform
#
# Sources: the technology LEF is the kit's sky130_fd_sc_hd technology LEF, read where it lies under
# $PDK_ROOT. The site LEF, the cell LEFs, the Liberty and the GDS are this library's own, built by `make`
# under build/. The KLayout stream set-up is the sky130hd platform's .lyt in $FLOW_HOME, read where it
# lies. The variable names are those of $FLOW_HOME/scripts/variables.yaml.

export PROCESS = 130

# locate the project
export EDGETHERM_ROOT ?= $(abspath $(PLATFORM_DIR)/../../..)
export EDGETHERM_BUILD ?= $(EDGETHERM_ROOT)/build

# read the technology and the cells
export TECH_LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
# The flow reads SC_LEF as one file, so the site LEF stands there and the cell LEFs follow it.
export SC_LEF = $(EDGETHERM_BUILD)/lef/edgetherm_hv_site.lef
export ADDITIONAL_LEFS += \
  $(sort $(filter-out %/edgetherm_hv_site.lef,$(wildcard $(EDGETHERM_BUILD)/lef/*.lef)))
export LIB_FILES = $(EDGETHERM_BUILD)/lib/edgetherm_hv__tt_025C_3v30.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(sort $(wildcard $(EDGETHERM_BUILD)/gds/*.gds)) $(ADDITIONAL_GDS)

# place on the library's own site
export PLACE_SITE = edgetherm_hv_site

# tap with tap_1 and fill with the design's filler
# Every gap in a row must be filled with a cell that carries the HV wells and bands. With the n-well 0.33 um
# past every side edge, an empty gap of 2 to 5 sites breaks nwell.8 (2.0 um), and one of a single site breaks
# hvntm.2 (0.7 um) between the hvntm bands. fill_1 and tap_1 both carry them.
# FILL_CELLS is fill_1, the library's filler, for a design that does not set it. The central select block
# sets tap_1 in its own config.mk, because it holds the central cells of signoff/central.toml only, and
# fill_1 is not one of them.
export TAP_CELL_NAME = edgetherm_hv__tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export FILL_CELLS ?= edgetherm_hv__fill_1

# leave out the tie-cell repair
# The blocks on this platform keep their hand netlists as written, so a netlist holds no constant, and
# a block ties an unused input through a conb_1 instance of its own.
export SKIP_REPAIR_TIE_FANOUT = 1
export MIN_BUF_CELL_AND_PORTS = edgetherm_hv__buf_2 A X

# leave no cell out of repair
# Global placement and repair read DONT_USE_CELLS, so it must be set, even empty.
export DONT_USE_CELLS ?=

# build the power grid
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl

# place the pins
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2

# place and route
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met4

# stream out with the sky130hd set-up
# The .lyt maps the kit's layer names to GDS layers, which are the same for this library, and the flow
# writes its own copy with the LEF paths of this run into the run's objects folder.
export KLAYOUT_TECH_FILE = $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt

# analyse the grid at the library's supply
export PWR_NETS_VOLTAGES ?= VPWR 3.3
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
