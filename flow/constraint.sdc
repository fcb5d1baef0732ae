# Conversion control timing

current_design control

# clock
create_clock -name clk -period 500 -waveform {0 250} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 -pin Y [get_ports fire]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk reset_n}]
set_load 0.01 [all_outputs]

# load RST_B with the reset switch
# Its gate is a 10 um by 0.5 um PMOS, about 50 fF with the route.
set_load 0.06 [get_ports rst_b]

# load COMPARE_CLK with the comparator's tail and precharge gates and the route
set_load 0.04 [get_ports compare_clk]

# comparator decision
# FIRE leaves the comparator's SR latch after CLK rises and holds through the low phase. It is
# given 100 ns, because a decision near the threshold resolves slowly, and must reach the
# registers and the clock gate's latch before CLK falls.
set_input_delay -clock clk -max 100 [get_ports fire]
set_input_delay -clock clk -min 1 [get_ports fire]

# asynchronous reset
# RESET_N has no clock. It clears every register at once, and after its release nothing but
# the synchroniser and interval[0] changes until the count runs two clocks later. Only the
# spread of the reset net is bounded, and removal is not timed.
set_max_delay 10 -ignore_clock_latency -from [get_ports reset_n]
set_false_path -hold -from [get_ports reset_n]

# release of the counter
# run rises on a falling edge at which the counter's clock gate still holds its clock off, and
# falls only with RESET_N, which clears switch_open itself. Its path into switch_open therefore
# has no hold check at the same edge. The gate's own enable keeps its hold check.
set_false_path -hold -through [get_nets run] -to [get_pins switch_open*/D]

# outputs
# COUNT, OVF and OVR load in the low phase after a transfer and VALID rises on the next CLK
# rising edge. RST_B and FIRE_RESET change on CLK falling. The chip reads each of them half a
# clock or more after it changes.
set_output_delay -clock clk -max 50 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
