# edgetherm_hv build and sign-off
#
#   make                 every cell and view that exists so far, under build/ (GDS, CDL, LEF, extracted netlists)
#   make test            unit tests, the template check, every sign-off run and the datasheet checks (what CI runs)
#   make gds             drawing, CDL and LEF only, with no extraction, so a layout fault's copy still builds
#   make views           copy build/cdl, lef, lib and verilog to views/ and build/datasheets to doc/datasheets,
#                        for a commit; never part of make test, so signoff's rebuilt check and the datasheet
#                        comparison compare the committed copies with fresh ones
#   make datasheets      one datasheet and layout picture a cell and their index, into build/datasheets, from
#                        the views and the results of signoff run signoff/edgetherm_hv.toml
#   make template-check  the project's own template check on every built GDS
#   make characterise    characterise the logic, frontend and ring cells at the Liberty corners, into build/char/
#   make specify-check   the project's own check that each Verilog specify delay is its Liberty entry
#   make hand-check      inv_1's Liberty, frontend_ss16's pin capacitances and leakage, conb_1's leakage and the
#                        ring bench's frequency of both rings, against the hand calculations and second
#                        simulations in benches/hand, and the drive check
#   make frontend-hand   the frontend bench against its second simulations and hand calculation, at every corner,
#                        and the linear window study at the t_sample fault's point, on the extracted frontend_ss16
#   make frontend-mc MC_RUN=NAME
#                        both frontend types at VPWR 3.0, 3.3 and 3.6 V at every corner and with 30 mismatch
#                        samples at tt, through signoff sim into build/study/frontend_mc, and the study page
#                        doc/studies/frontend-mc.md and its histogram from them, never part of make test
#   make kit-context     our characteriser on the kit's nearest sky130_fd_sc_hd cells, for information only;
#                        writes doc/kit-context.md and is never part of make test
#   make block           the central select block and both routings of the sensor select block through the
#                        OpenROAD flow in $FLOW_HOME, into build/block/central, shielded and unshielded, with
#                        the flow's output in flow.log in each, then V_SENSOR's coupling table of both routings
#   make block-picture   doc/central-select.png and doc/sensor-select-*.png from the routed blocks
#   make coupling-hand   the block coupling bench against a hand calculation on one frontend and one known capacitor
#   make block-study     the block coupling bench of both routings at tt, ss and ff, into build/study/block_coupling
#   make ring-fit        both ring benches at tt, ss, ff, sf and fs (signoff/ring_pair.toml), then the cubic
#                        two-point fit judged at the corners it was not fitted on
#   make ring-study      the fit's choices, its mismatch samples and its plot, for doc/studies/ring-fit.md
#
# Everything is written under build/. Python runs in .venv, made from pyproject.toml's pinned versions.

PYTHON   ?= python3
VENV     := .venv
PY       := $(VENV)/bin/python
BUILD    := build
LIB      := edgetherm_hv
# cells drawn so far; the rest of the release stands in signoff/pending
CELLS    := inv_1 inv_2 inv_4 buf_2 buf_8 a21oi_1 nand2_1 conb_1 tap_1 fill_1 frontend_ss16 frontend_ss4 ro_ctat ro_ptat
# the central cells, which signoff/central.toml signs off with a Liberty of their own
CENTRAL  := inv_1 buf_2 a21oi_1 tap_1 frontend_ss16
GDS      := $(foreach c,$(CELLS),$(BUILD)/gds/$(LIB)__$(c).gds)
# cells of the inverter and buffer families whose input capacitance the drive check holds to inv_1's
DRIVE    := inv_2 inv_4 buf_2 buf_8
# Liberty corners; ff has no Liberty in this release, and the Verilog delays come from the first corner
CORNERS  := tt_025C_3v30 ss_100C_3v00
export OMP_NUM_THREADS := 1
# print each recipe's start time, for doc/ci-times.md
STAMP     = @echo "[$@ start $$(date -u +%T)]"

.PHONY: all gds extract characterise lib verilog views template-check specify-check hand-check kit-context unit \
        frontend-hand coupling-hand ring-fit ring-study signoff-central signoff-library signoff-block datasheets \
        datasheet-check pending test block block-study block-picture frontend-mc clean

all: gds extract characterise lib verilog

$(VENV)/.stamp: pyproject.toml
	$(STAMP)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

gds: $(VENV)/.stamp
	$(STAMP)
	$(PY) -m edgetherm_hvgen gds --build $(BUILD) $(CELLS)

# extract the flat netlists that characterisation and benches read. signoff extract takes only the cells that
# its configuration lists, so it reads signoff/edgetherm_hv.toml, which lists every release cell.
extract: gds
	$(STAMP)
	signoff extract signoff/edgetherm_hv.toml $(foreach c,$(CELLS),$(LIB)__$(c))

# characterise the logic, frontend and ring cells of CELLS at the corners of signoff/central.toml, from the extracted
# netlists; a cell whose stamp is unchanged is skipped as up to date
characterise: extract
	$(STAMP)
	$(PY) -m edgetherm_hvgen.characterise --build $(BUILD) $(CELLS)

# write one Liberty a corner, and one of the central cells alone into build/lib/central, because signoff's
# liberty check fails a Liberty that holds cells its configuration does not list; then the Verilog models
# with delays from the first corner's Liberty
lib: characterise
	$(STAMP)
	$(foreach c,$(CORNERS),$(PY) -m edgetherm_hvgen lib --build $(BUILD) --corner $(c) $(CELLS) &&) true
	$(foreach c,$(CORNERS),$(PY) -m edgetherm_hvgen lib --build $(BUILD) --corner $(c) \
	  --out $(BUILD)/lib/central $(CENTRAL) &&) true

verilog: lib
	$(STAMP)
	$(PY) -m edgetherm_hvgen verilog --build $(BUILD) --corner $(firstword $(CORNERS)) $(CELLS)

views: all datasheets
	mkdir -p views/cdl views/lef views/lib views/verilog doc/datasheets
	cp $(BUILD)/cdl/*.cdl views/cdl/
	cp $(BUILD)/lef/*.lef views/lef/
	cp $(BUILD)/lib/*.lib views/lib/
	cp $(BUILD)/verilog/*.v views/verilog/
	rm -f doc/datasheets/*
	cp $(BUILD)/datasheets/* doc/datasheets/

template-check: gds
	$(STAMP)
	$(PY) -m edgetherm_hvgen.checks.template $(GDS)

specify-check: verilog
	$(STAMP)
	$(PY) -m edgetherm_hvgen.checks.specify $(BUILD)/lib/$(LIB)__$(firstword $(CORNERS)).lib \
	  $(foreach c,$(CELLS),$(BUILD)/verilog/$(LIB)__$(c).v)

# compare inv_1's Liberty, then frontend_ss16's pin capacitances and leakage, then conb_1's leakage, then the
# ring bench's frequency of both rings at 27 C, at the first corner with benches/hand, then the stronger
# cells' input capacitance with inv_1's by their gate area
hand-check: lib extract
	$(STAMP)
	$(PY) benches/hand/run.py --build $(BUILD) --corner $(firstword $(CORNERS))
	$(PY) benches/hand/frontend_liberty_run.py --build $(BUILD) --corner $(firstword $(CORNERS))
	$(PY) benches/hand/conb_liberty_run.py --build $(BUILD) --corner $(firstword $(CORNERS))
	$(PY) benches/hand/ring_run.py --build $(BUILD) --corner $(firstword $(CORNERS))
	$(PY) -m edgetherm_hvgen.checks.drive $(BUILD)/lib/$(LIB)__$(firstword $(CORNERS)).lib $(DRIVE)

# compare the frontend bench with benches/hand at every corner of the limits file, then the linear window
# study's point past the window with separate runs of the hand deck
frontend-hand: extract
	$(STAMP)
	$(PY) benches/hand/frontend_run.py --build $(BUILD) --netlist $(BUILD)/extracted/$(LIB)__frontend_ss16.spice

kit-context: extract
	$(STAMP)
	$(PY) benches/kit_context.py --build $(BUILD)

unit: $(VENV)/.stamp
	$(STAMP)
	$(PY) -m pytest -q

# sign off the central cells first and the whole library only after them
signoff-central: all
	$(STAMP)
	signoff run signoff/central.toml

signoff-library: signoff-central
	$(STAMP)
	signoff run signoff/edgetherm_hv.toml

# write one datasheet and layout picture a cell and their index into build/datasheets. The frontends' bench
# figures come from the results of signoff run signoff/edgetherm_hv.toml, which must have run, and make test
# runs the same command after it.
DATASHEETS = $(PY) -m edgetherm_hvgen datasheets --build $(BUILD) $(CELLS)

datasheets: lib
	$(STAMP)
	$(DATASHEETS)

# after the library's sign-off, write the datasheets, read every figure back from the entry it names, and
# compare them with the committed copies that make views wrote into doc/datasheets
datasheet-check: signoff-library
	$(STAMP)
	$(DATASHEETS)
	$(PY) -m edgetherm_hvgen.checks.datasheet $(BUILD)/datasheets/*.md
	$(PY) -m edgetherm_hvgen.checks.rebuilt doc/datasheets $(BUILD)/datasheets

pending:
	$(STAMP)
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

test: unit template-check specify-check hand-check frontend-hand coupling-hand block signoff-library signoff-block \
      ring-fit datasheet-check pending
	@echo "[$@ end $$(date -u +%T)]"

# run the flow on the central select block, with V_SENSOR shielded, then on the sensor select block with
# SHIELD=1 and SHIELD=0, each into its own folder under build/block. The flow's output goes to flow.log in
# that folder, and the runner prints one line a step with its time, or the log's last 40 lines when the
# flow fails. The coupling table of both routings goes to build/block/coupling.md.
# The cores are counted without OMP_NUM_THREADS, which nproc obeys and which is 1 here for ngspice.
BLOCK_DIR   := $(abspath $(BUILD)/block)
ROUTINGS    := shielded unshielded
BLOCK_STUDY_CORNERS := tt_025C_3v30,ss_100C_3v00,ff_n40C_3v60
BLOCK_CORES := $(shell env -u OMP_NUM_THREADS nproc)
# The flow is called through FLOW_MAKE, so that make -n prints the call and does not dry-run the flow,
# which reads the built Liberty while it parses.
FLOW_MAKE    = $(MAKE) --no-print-directory --file=$(FLOW_HOME)/Makefile
# one flow run: $(call FLOW_RUN,design folder under flow/,results folder under build/block/,SHIELD)
FLOW_RUN     = $(PY) flow/run_flow.py --dir $(BLOCK_DIR)/$(2) -- $(FLOW_MAKE) \
               DESIGN_CONFIG=$(abspath flow/$(1)/config.mk) WORK_HOME=$(BLOCK_DIR)/$(2) \
               RESULTS_DIR=$(BLOCK_DIR)/$(2) LOG_DIR=$(BLOCK_DIR)/$(2)/logs REPORTS_DIR=$(BLOCK_DIR)/$(2)/reports \
               OBJECTS_DIR=$(BLOCK_DIR)/$(2)/objects SHIELD=$(3) NUM_CORES=$(BLOCK_CORES) finish

block: lib
	$(STAMP)
	$(call FLOW_RUN,central_select,central,1)
	$(call FLOW_RUN,sensor_select,shielded,1)
	$(call FLOW_RUN,sensor_select,unshielded,0)
	$(PY) flow/sensor_select/coupling.py --shielded $(BUILD)/block/shielded/sensor_line.spef \
	  --unshielded $(BUILD)/block/unshielded/sensor_line.spef --out $(BUILD)/block/coupling.md
	$(PY) -m edgetherm_hvgen.write.block_spice flow/sensor_select/sensor_select.v --cdl $(BUILD)/cdl \
	  -o $(BUILD)/block/sensor_select.spice
	$(foreach r,$(ROUTINGS),$(PY) flow/sensor_select/pin_metal.py $(BUILD)/block/$(r)/6_final.gds \
	  $(BUILD)/block/$(r)/sensor_select.gds &&) true

# sign off both routings of the sensor select block as a cell at tt, then compare their coupling into
# V_SENSOR; the comparison fails unless the shielded routing is the smaller in both figures
signoff-block: signoff-library
	$(STAMP)
	$(foreach r,$(ROUTINGS),signoff run signoff/sensor_select.toml -D routing=$(r) &&) true
	$(PY) -m edgetherm_hvgen.analysis.coupling $(foreach r,$(ROUTINGS),$(BUILD)/signoff/sensor_select-$(r)/report.json)

# run the coupling bench of both routings at ss and ff as well, each into build/study/block_coupling
block-study: block
	$(STAMP)
	$(foreach r,$(ROUTINGS),signoff sim signoff/sensor_select.toml coupling -D routing=$(r) \
	  --corner $(BLOCK_STUDY_CORNERS) --out $(BUILD)/study/block_coupling/$(r) &&) true

# run both ring benches at the five process corners of signoff/ring_pair.toml, then the chosen cubic
# two-point fit on their tables, which fails over the project's limit at the corners it was not fitted on
RING_RUN := $(BUILD)/study/ring_pair
ring-fit: extract
	$(STAMP)
	signoff sim signoff/ring_pair.toml ring_ctat ring_ptat --samples 0 --out $(RING_RUN)/corners
	$(PY) benches/ring_fit.py check $(RING_RUN)/corners

# every choice of the fit, its 30 mismatch samples at tt and its plot, for doc/studies/ring-fit.md
ring-study: ring-fit
	$(STAMP)
	$(PY) benches/ring_fit.py sweep $(RING_RUN)/corners
	signoff sim signoff/ring_pair.toml ring_ctat ring_ptat --corner tt_025C_3v30 --samples 30 \
	  --out $(RING_RUN)/mismatch
	$(PY) benches/ring_fit.py mismatch $(RING_RUN)/mismatch --corners $(RING_RUN)/corners
	$(PY) benches/ring_fit.py plot $(RING_RUN)/corners doc/studies/ring-fit.png

# pin the coupling bench with a hand calculation on a small fixture of one frontend and one known capacitor
coupling-hand: extract
	$(STAMP)
	$(PY) benches/hand/coupling_run.py --build $(BUILD)

# draw each routed block with its V_SENSOR column
block-picture: $(VENV)/.stamp
	$(STAMP)
	$(PY) flow/central_select/picture.py $(BUILD)/block/central/6_final.gds doc/central-select.png
	$(PY) flow/central_select/picture.py $(BUILD)/block/shielded/6_final.gds doc/sensor-select-shielded.png
	$(PY) flow/central_select/picture.py $(BUILD)/block/unshielded/6_final.gds doc/sensor-select-unshielded.png

# run the four signoff sim calls of the frontend supply and mismatch study, then write its page and histogram.
# MC_RUN names the run on the page. matplotlib, the optional plot dependency, is installed when it is missing.
ifneq ($(filter frontend-mc,$(MAKECMDGOALS)),)
ifeq ($(MC_RUN),)
$(error make frontend-mc needs a run name, as in make frontend-mc MC_RUN=frontend-mc-first)
endif
endif

frontend-mc: extract
	$(STAMP)
	$(PY) -c 'import matplotlib' 2>/dev/null || \
	  $(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[plot]'
	$(PY) benches/frontend_mc.py sim --run $(MC_RUN)
	$(PY) benches/frontend_mc.py page

clean:
	rm -rf $(BUILD)
