# Pin sides of the control

# Face the comparator
# The channel places the comparator west of the control.
set_io_pin_constraint -region left:* -pin_names {fire compare_clk fire_reset}

# Face the core's reset switch
# The switch line runs south from the control under the capacitor's grounded bottom plate.
set_io_pin_constraint -region bottom:* -pin_names {rst_b}

# Face the macro's north edge
set outputs {clk reset_n ovf ovr valid}
for {set bit 0} {$bit < 15} {incr bit} {
  lappend outputs "count\[$bit\]"
}
set_io_pin_constraint -region top:* -pin_names $outputs
