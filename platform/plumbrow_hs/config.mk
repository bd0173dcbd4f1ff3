# ORFS platform for the plumbrow cell library on the SKY130 3.33 um row (sky130hs geometry).
# Used with PLATFORM_DIR pointing here (outside $FLOW_HOME); PLUMBROW_ROOT is the repo root.
# The cell LEF and GDS are the ones the layout writes (merged under build/platform by
# flow/block.mk); the Liberty is the committed one.  Based on $FLOW_HOME/platforms/sky130hs.
export PROCESS = 130
PLUMBROW_ROOT ?= $(abspath $(PLATFORM_DIR)/../..)
PLUMBROW_VIEWS ?= $(PLUMBROW_ROOT)/build/platform
PLUMBROW_CORNER ?= tt_025C_1v80

export TECH_LEF  = $(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef
export SC_LEF    = $(PLUMBROW_VIEWS)/plumbrow_hs.lef
export LIB_FILES = $(PLUMBROW_ROOT)/lib/plumbrow__$(PLUMBROW_CORNER).lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(PLUMBROW_VIEWS)/plumbrow_hs.gds $(ADDITIONAL_GDS)

export DONT_USE_CELLS +=
# well continuity between placed cells needs the fills; decaps first
export FILL_CELLS ?= plumbrow__decap_8 plumbrow__decap_4 plumbrow__fill_8 plumbrow__fill_4 plumbrow__fill_2 plumbrow__fill_1

export TIEHI_CELL_AND_PORT = plumbrow__tiehi_1 HI
export TIELO_CELL_AND_PORT = plumbrow__tielo_1 LO
export MIN_BUF_CELL_AND_PORTS = plumbrow__buf_2 A X
# no latch/clock-gate/adder maps: yosys dfflibmap maps latches and flip-flops from the Liberty
export LATCH_MAP_FILE =
export CLKGATE_MAP_FILE =
export ADDER_MAP_FILE ?=
export ABC_DRIVER_CELL = plumbrow__buf_2
export ABC_LOAD_IN_FF = 5
export MATCH_CELL_FOOTPRINT = 1

export PLACE_SITE = unit
# double-height cells (plumbrow__tpdiceff_1) sit on the tech LEF's unitdbl rows
export ADDITIONAL_SITES = unitdbl
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
# the row's PDN, global-route layer adjustments, tracks and fill rules are the sky130hs platform's
# own, read in place (the geometry is that row's; nothing of them is ours to change)
export PDN_TCL ?= $(FLOW_HOME)/platforms/sky130hs/pdn.tcl
export MAKE_TRACKS = $(FLOW_HOME)/platforms/sky130hs/make_tracks.tcl
# the row template: tapcell.tcl reads its tap cell, site and tap_max_spacing (the tap pitch)
export PLUMBROW_TEMPLATE = $(PLUMBROW_ROOT)/template/plumbrow_hs.tcl
export TAP_CELL_NAME := $(shell tclsh $(PLUMBROW_ROOT)/flow/tpl.tcl $(PLUMBROW_TEMPLATE) tap_cell)
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export MACRO_PLACE_HALO ?= 40 40
export PLACE_DENSITY ?= 0.50
export CTS_BUF_LIST ?= plumbrow__buf_2 plumbrow__buf_4 plumbrow__buf_8

export MIN_ROUTING_LAYER = met1
export MIN_CLK_ROUTING_LAYER = met3
export MAX_ROUTING_LAYER = met5
export FASTROUTE_TCL ?= $(FLOW_HOME)/platforms/sky130hs/fastroute.tcl
# the stock sky130hs.lyt puts routing on wrong GDS layers with KLayout 0.30 (old suffix tags):
# this one is the sky130hd.lyt (suffix-string tags)
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/plumbrow_hs.lyt
export FILL_CONFIG = $(FLOW_HOME)/platforms/sky130hs/fill.json
export RCX_RULES = $(FLOW_HOME)/platforms/sky130hs/rcx_patterns.rules
export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
export REMOVE_CELLS_FOR_LEC = plumbrow__tap*
