export DESIGN_NAME = kimzo_test
export DESIGN_NICKNAME = kimzo_test
export PLATFORM = sky130hd

KIMZO_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIMZO_RTL_DIR ?= $(abspath $(KIMZO_FLOW_DIR)/../../rtl)
KIMZO_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(KIMZO_RTL_DIR)/kimzo_test.sv
export VERILOG_INCLUDE_DIRS = $(KIMZO_RTL_DIR)
export SDC_FILE = $(KIMZO_FLOW_DIR)/constraint.sdc

# abc takes the period in ps, and the flow would read 100.0 from the SDC as ps
export ABC_CLOCK_PERIOD_IN_PS = 100000
export ABC_AREA = 1

# both corners are repaired, not the typical one alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIMZO_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIMZO_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40

# port delays count from the built tree, so timing is repaired after the tree, in the hook
export SKIP_CTS_REPAIR_TIMING = 1
export KIMZO_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(KIMZO_FLOW_DIR)/post_cts.tcl

# conb_1 padding in every session that legalises
export PRE_DETAIL_PLACE_TCL = $(KIMZO_FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(KIMZO_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(KIMZO_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(KIMZO_FLOW_DIR)/padding.tcl
export PRE_DETAIL_ROUTE_TCL = $(KIMZO_FLOW_DIR)/padding.tcl

export NUM_CORES = 1
export OR_SEED = 1
