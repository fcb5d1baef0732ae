# Supply of the kept switch driver

# connect the driver's supply pins
# global_connect passes over an instance marked dont_touch, which left the driver's VPWR, VGND,
# VPB and VNB unconnected in the netlist, so it is released, connected and kept again.
set driver [get_cells -quiet switch_driver]
if { [llength $driver] != 1 } {
  error "supply.tcl: switch_driver is not in the netlist"
}
unset_dont_touch $driver
global_connect
set_dont_touch $driver
