FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/rtl/,trim_sar.sv trim_shift.sv trim_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CONFIG_DIR)/trim_logic.sdc

# FLOORPLAN
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.5

# CORNERS
# At 1.6 V the cells are slower cold than hot, so ss at -40 C bounds the slow corner's 0 C.
# 1.95 V is the highest ff supply in the kit, and 100 C the library temperature nearest the
# fast corner's 70 C. At that supply the two ff temperatures differ by a few percent either way.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# CONB_1 PADDING
# conb_1 next to some cells breaks npc.2, so it gets a site of space on each side before every legalisation.
export PRE_DETAIL_PLACE_TCL = $(FLOW_CONFIG_DIR)/pad_conb.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_CONFIG_DIR)/pad_conb.tcl
export PRE_CTS_TCL = $(FLOW_CONFIG_DIR)/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_CONFIG_DIR)/pad_conb.tcl
