# ORFS platform "probefabric": the kit's sky130hd platform (copied at run time
# into build/, never edited in $FLOW_HOME) pointed at the probefabric cells.
# probefabric/flow.py copies this file over the copy's config.mk and exports
# PF_TRACK, PF_SITE_W, PF_ROW_H, PF_RAIL_W and PF_TAP_DISTANCE from
# probefabric/template.py; the Tcl files beside this one read them.  PF_LIBERTY
# names the Liberty of the block spec's ORFS corner (flow/block/spec.toml),
# PF_CLOCK_BUFFER the clock tree's cell (probefabric/flow.py, CLOCK_BUFFER).
define pf_need
ifndef $(1)
$$(error $(1) is not set: build the platform with probefabric/flow.py)
endif
endef
$(foreach v,PF_TRACK PF_SITE_W PF_ROW_H PF_RAIL_W PF_TAP_DISTANCE PF_LIBERTY PF_CLOCK_BUFFER,$(eval $(call pf_need,$(v))))

export PROCESS = 130

# --- tech and libraries --------------------------------------------------------
# The kit's tech LEF with the probefabric SITE added (flow.py merges them).
export TECH_LEF = $(PLATFORM_DIR)/lef/probefabric.tlef
export SC_LEF = $(PLATFORM_DIR)/lef/probefabric_merged.lef
export LIB_FILES = $(PLATFORM_DIR)/lib/$(PF_LIBERTY) $(ADDITIONAL_LIBS)
export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/*.gds) $(ADDITIONAL_GDS)

# Physical-only cells are never logic.
export DONT_USE_CELLS = tap_1 fill_1
export FILL_CELLS = fill_1

# --- synthesis ---------------------------------------------------------------------
# No tie cell in the library: blocks are given as structural netlists
# (SYNTH_NETLIST_FILES), so TIEHI/TIELO_CELL_AND_PORT are left unset and
# SKIP_REPAIR_TIE_FANOUT = 1.  buf_2 is the library's buffer.
export MIN_BUF_CELL_AND_PORTS = $(PF_CLOCK_BUFFER) A X
export ABC_DRIVER_CELL = inv_1
export ABC_LOAD_IN_FF = 2
export MATCH_CELL_FOOTPRINT = 1

# --- clock tree: buf_2 only ---------------------------------------------------------
export CTS_BUF_LIST = $(PF_CLOCK_BUFFER)

# --- no resizer: see no_resize.tcl ------------------------------------------------
export PRE_FLOORPLAN_TCL ?= $(PLATFORM_DIR)/no_resize.tcl
export PRE_RESIZE_TCL ?= $(PLATFORM_DIR)/no_resize.tcl
export PRE_GLOBAL_ROUTE_TCL ?= $(PLATFORM_DIR)/no_resize.tcl
export PRE_CTS_TCL ?= $(PLATFORM_DIR)/no_resize.tcl

# --- floorplan ---------------------------------------------------------------------
export PLACE_SITE = probefabric_site
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export MACRO_PLACE_HALO ?= 40 40

# --- place and route -------------------------------------------------------------
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

# --- GDS, checks ---------------------------------------------------------------------
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/$(PLATFORM).lyt
export FILL_CONFIG = $(PLATFORM_DIR)/fill.json
export KLAYOUT_DRC_FILE = $(PLATFORM_DIR)/drc/$(PLATFORM).lydrc
export CDL_FILE = $(PLATFORM_DIR)/cdl/$(PLATFORM).cdl
export KLAYOUT_LVS_FILE = $(PLATFORM_DIR)/lvs/$(PLATFORM).lylvs
export REMOVE_CELLS_FOR_LEC = tap_1*

export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
