# Conversion control on sky130hd

export DESIGN_NAME = control
export DESIGN_NICKNAME = control
export PLATFORM = sky130hd

export CONTROL_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export CONTROL_ROOT := $(abspath $(CONTROL_DIR)/..)

export VERILOG_FILES = $(CONTROL_ROOT)/rtl/control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CONTROL_DIR)/constraint.sdc

# Timing corners
# The project's slow corner is ss at 1.62 V and 0 C. At 1.6 V these cells are slower cold than hot
# (dfrtp_1 clock to output 0.86 ns at -40 C, 0.83 ns at 100 C), so ss at 1.60 V and -40 C is slower
# than it in both supply and temperature. The fast corner is ff at 1.98 V and 70 C, and the kit's
# Liberty stops at 1.95 V. At 1.95 V the gates are fastest hot, and ff at 100 C is about 1% faster
# than the project's corner in gates but about 3% slower in register clock to output (9 ps). The
# hold margin covers that difference.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Keep the instanced switch driver
export PRE_FLOORPLAN_TCL = $(CONTROL_DIR)/keep.tcl

# Machine share
export NUM_CORES ?= 2

# Slack of each corner after the final report
export POST_FINAL_REPORT_TCL = $(CONTROL_DIR)/corners.tcl
