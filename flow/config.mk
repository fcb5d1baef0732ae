# Conversion control on sky130hd

export DESIGN_NAME = control
export DESIGN_NICKNAME = control
export PLATFORM = sky130hd

export CONTROL_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export CONTROL_ROOT := $(abspath $(CONTROL_DIR)/..)

export VERILOG_FILES = $(CONTROL_ROOT)/rtl/control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CONTROL_DIR)/constraint.sdc

# Size for a 2 MHz micro-power block
# Every cell of this netlist is simulated at every time point of a whole-channel transient and
# switches at every clock, so the logic is mapped for area and no cell drives harder than x1.
# A clock of 500 ns needs no stronger cell, and the ports drive short wires to the channel's
# own blocks. The RST_B driver is the RTL's own buf_2, kept by keep.tcl.
export ABC_AREA = 1
export DONT_BUFFER_PORTS = 1
export DONT_USE_CELLS += sky130_fd_sc_hd__*_2 sky130_fd_sc_hd__*_4 sky130_fd_sc_hd__*_6 \
    sky130_fd_sc_hd__*_8 sky130_fd_sc_hd__*_12 sky130_fd_sc_hd__*_16

# keep out the cells whose layouts break the kit's rules
# The flow's copy of the library differs from the kit's in these four, whose poly around
# contacts fails the kit's DRC.
export DONT_USE_CELLS += sky130_fd_sc_hd__a2111oi_0 sky130_fd_sc_hd__buf_16 \
    sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s18_1

# Clock tree of the smallest clock buffers
# No dummy loads and no insertion delay: the tree serves 37 registers at 2 MHz, and a
# latency-balancing delay chain on the root only adds current.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_1 \
    -root_buf sky130_fd_sc_hd__clkbuf_1 -dont_use_dummy_load -no_insertion_delay

# Timing corners
# The project's slow corner is ss at 1.62 V and 0 C. At 1.6 V these cells are slower cold than hot
# (dfrtp_1 clock to output 0.86 ns at -40 C, 0.83 ns at 100 C), so ss at 1.60 V and -40 C is slower
# than it in both supply and temperature. The fast corner is ff at 1.98 V and 70 C, and the kit's
# Liberty stops at 1.95 V. At 1.95 V the gates are fastest hot, and ff at 100 C is about 1% faster
# than the project's corner in gates but about 3% slower in register clock to output (9 ps).
#
# The hold margin is that 9 ps plus what the hold slack loses between the last hold repair, on
# the estimates of global routing, and the final extraction. run.sh prints both slacks. At this
# margin the worst hold slack rose from 0.036 ns after global routing to 0.074 ns final, so
# nothing was lost after the last repair. Earlier netlists of this block lost up to 3 ps and
# gained up to 17 ps between the two, and 30 ps covers 9 ps plus the largest of these swings.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.03

# Placement without timing
# The output latches are transparent in the low phase after a transfer, so the counter's paths
# into them borrow and report a slack of exactly 0. Timing-driven placement took that for the
# critical path and put 12 buffers on counter bits. The block has over 7 ns of setup slack at
# 2 MHz, so placement is driven by wire length alone.
export GPL_TIMING_DRIVEN = 0

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Keep the instanced switch driver and give it its supply, and check the clock gates
export PRE_FLOORPLAN_TCL = $(CONTROL_DIR)/keep.tcl
export POST_PDN_TCL = $(CONTROL_DIR)/supply.tcl

# Machine share
export NUM_CORES ?= 2

# Slack of each corner after the final report
export POST_FINAL_REPORT_TCL = $(CONTROL_DIR)/corners.tcl

# Pin sides that the channel's layout expects
export IO_CONSTRAINTS = $(CONTROL_DIR)/pins.tcl
