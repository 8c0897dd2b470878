# ---------------------------------------------------------------------------
# config.mk   ORFS sky130hd configuration of the column logic
# ---------------------------------------------------------------------------
FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = column_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/row_timer.sv \
                            $(PROJECT_DIR)/rtl/column_ctrl.sv \
                            $(FLOW_DIR)/column_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/column_logic.sdc

# Work area and cores
export WORK_HOME         ?= $(PROJECT_DIR)/build/flow
export NUM_CORES         ?= 2

# Timing corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan
export CORE_UTILIZATION   = 40

# Port delays count from the ideal clock until the tree is built. The stock
# repair after the tree is skipped, and post_cts.tcl reads the SDC again
# against the built tree before it repairs. The flow unsets SDC_FILE before
# that hook, so the path is passed again as COLUMN_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export COLUMN_SDC             = $(SDC_FILE)
export CLOCK_ARRIVAL_TCL     ?= /opt/signoff/sdc.tcl

# Legalisation padding
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/padding.tcl

# Slack at each corner
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
