FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sinc3_decimator
export DESIGN_NICKNAME = decimator
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sinc3_decimator.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export DECIMATOR_SDC = $(FLOW_DIR)/constraint.sdc

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# TIMING CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# The port budgets follow the built tree, so timing is repaired only after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
