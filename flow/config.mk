# seicycle logic on sky130hd
export DESIGN_NAME = seicycle_logic
export PLATFORM    = sky130hd

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/seicycle_logic.sv)
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# Read the SystemVerilog with slang, since Yosys's own reader stops at the
# return statements of clamp_code.
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70

# Timing repair
export HOLD_SLACK_MARGIN = 0.1

# Give ABC the period in picoseconds. The flow reads the SDC's "-period 500"
# as 500 ps, since its time unit is the nanosecond.
export ABC_CLOCK_PERIOD_IN_PS = 500000

# Repair timing after the tree with the SDC sourced again, so that the port
# delays count from the built tree. The flow has unset SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export SEICYCLE_SDC           = $(DESIGN_DIR)/constraint.sdc
