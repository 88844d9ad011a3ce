FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ta_cal
export DESIGN_NICKNAME = ta_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/ta_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 20000

# repair and report at both extremes
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export HOLD_SLACK_MARGIN = 0.1

# the flow picks a delay cell for port buffers otherwise
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# the port budgets are set again once the tree exists, then timing is repaired
export SKIP_CTS_REPAIR_TIMING = 1
export TA_CAL_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_checks.tcl
