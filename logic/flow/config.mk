# Stock ORFS on sky130hd for the calibration logic; logic/flow.sh passes DESIGN_CONFIG and WORK_HOME
LOGIC_FLOW := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = calib
export PLATFORM = sky130hd

export VERILOG_FILES = $(LOGIC_FLOW)/../calib.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_FLOW)/constraint.sdc

# ORFS unsets SDC_FILE before the tree is built, so the repair step reads it under its own name.
export CALIB_SDC = $(LOGIC_FLOW)/constraint.sdc

# slow: ss at 100 C and 1.60 V, fast: ff at -40 C and 1.95 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.40

export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_FLOW)/post_cts.tcl
