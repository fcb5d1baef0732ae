# Kit cells kept as drawn

# keep the instanced RST_B driver
# Port buffering and repair would otherwise put a flow-chosen buffer between buf_2 and RST_B.
set driver [get_cells -quiet switch_driver]
set output [get_nets -quiet rst_b]
if { [llength $driver] != 1 || [llength $output] != 1 } {
  error "keep.tcl: switch_driver or rst_b is not in the netlist"
}
set_dont_touch $driver
set_dont_touch $output

# check the clock gates
# They are not marked dont_touch, because clock tree synthesis must reconnect their CLK pins.
# Every x2 and larger cell is kept out, so no step can resize them, and the tests find each one
# by name in the routed DEF.
foreach name {compare_gate count_gate load_gate} {
  set gate [get_cells -quiet $name]
  if { [llength $gate] != 1 || [get_property [get_lib_cells -of_objects $gate] name] != "sky130_fd_sc_hd__dlclkp_1" } {
    error "keep.tcl: $name is not a dlclkp_1 of the netlist"
  }
}
