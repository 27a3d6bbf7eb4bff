export PLATFORM = ihp-sg13g2

NIPLA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
NIPLA_CELLS = pl_lat_1 pl_pgen_1 maj3_1 tplat_1 pl_lat_2 maj3_2 pl_phgen4_1
CHAIN_DIR ?= $(NIPLA_ROOT)/build/chain

# RUN AREA
export WORK_HOME ?= $(NIPLA_ROOT)/build/orfs
export FLOW_VARIANT ?= base

# NETLIST
# The compiler's netlist goes in as the synthesis result, so Yosys never sees it.
export SYNTH_NETLIST_FILES = $(CHAIN_DIR)/$(DESIGN_NAME).v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(CHAIN_DIR)/$(DESIGN_NAME).sdc

# CELL VIEWS
export ADDITIONAL_LEFS = $(foreach cell,$(NIPLA_CELLS),$(NIPLA_ROOT)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(NIPLA_CELLS),$(NIPLA_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(NIPLA_ROOT)/lib/nipla_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(NIPLA_ROOT)/lib/nipla_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(NIPLA_ROOT)/lib/nipla_fast_1p32V_m40C.lib

# FLOORPLAN
export MAKE_TRACKS = $(NIPLA_ROOT)/flow/scripts/make_tracks.tcl
export FASTROUTE_TCL = $(NIPLA_ROOT)/flow/scripts/fastroute.tcl

# NETLIST KEPT AS WRITTEN
# Floorplan already runs repair_timing with unbuffer, so the cells are held from there on.
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export PRE_FLOORPLAN_TCL = $(NIPLA_ROOT)/flow/scripts/dont_touch.tcl
export PRE_GLOBAL_PLACE_TCL = $(NIPLA_ROOT)/flow/scripts/dont_touch.tcl
export PRE_CTS_TCL = $(NIPLA_ROOT)/flow/scripts/skip_phase_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1

# ROUTING
# Pin access on the tplat_1 and pl_pgen_1 masters still takes 15 to 20 s each (layout notes,
# section Pin access). The access points that global routing found are kept in the database,
# so detailed routing reuses them.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# FILL
# Decap cells break M1.b in the kit deck, so only fill cells go in.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
