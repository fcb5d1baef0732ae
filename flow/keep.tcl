# Switch driver kept as drawn

# keep the instanced RST_B driver
# Port buffering and repair would otherwise put a flow-chosen buffer between buf_2 and RST_B.
set driver [get_cells -quiet switch_driver]
set output [get_nets -quiet rst_b]
if { [llength $driver] != 1 || [llength $output] != 1 } {
  error "keep.tcl: switch_driver or rst_b is not in the netlist"
}
set_dont_touch $driver
set_dont_touch $output
