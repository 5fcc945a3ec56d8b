# tx_ctrl through the stock OpenROAD flow on sky130hd:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
PDK_ROOT ?= /opt/pdk
SKY130_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tx_ctrl
export PLATFORM = sky130hd
export WORK_HOME ?= $(PROJECT_ROOT)/build/flow

# Sources
export VERILOG_FILES = $(filter-out %_tb.sv,$(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv)))
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
export SDC_FILE = $(FLOW_DIR)/tx_ctrl.sdc

# The kit's full and half adder cells make the segment map's preset sums slow ripple
# chains, about 6 ns longer at the slow corner than gates that ABC maps
export ADDER_MAP_FILE :=

# Corners
# The kit has no Liberty at 1.71 V and 105 C or at 1.89 V and -40 C, so ss at 1.60 V and
# 100 C and ff at 1.95 V and -40 C stand outside them.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Timing repair waits until the port budgets have followed the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export TX_CTRL_SDC = $(SDC_FILE)

# Slack of each corner for the flow bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# One free site beside every cell halved the router's time at the same slack. It also keeps
# conb_1 tie cells off their neighbours, which would break the kit's npc.2 rule.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Run
export NUM_CORES = 2
export OR_SEED = 1
