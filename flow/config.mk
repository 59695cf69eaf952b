# SAR logic on sky130hd

LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_logic
export PLATFORM    = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_logic.sv $(PROJECT_ROOT)/flow/clock_gate.v
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

# repair at both sign-off corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT    = 100

# Build the tree from the smallest clock buffers. The gated trees are balanced
# with delay buffers on the free clock, and these run at the full rate.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6

# leave the timing figures to flow/report.tcl
export SKIP_REPORT_METRICS = 1
