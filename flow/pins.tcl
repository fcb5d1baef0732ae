# Pin sides of the control

# Face the comparator and the core's switch
# The channel places the comparator west of the control, so its clock, reset and the switch
# driver leave on the west side.
set_io_pin_constraint -region left:* -pin_names {fire compare_clk fire_reset rst_b}

# Face the macro's north edge
set outputs {clk reset_n ovf ovr valid}
for {set bit 0} {$bit < 15} {incr bit} {
  lappend outputs "count\[$bit\]"
}
set_io_pin_constraint -region top:* -pin_names $outputs
