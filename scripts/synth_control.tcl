# Synthesis of the conversion control

yosys -import

set out $::env(CONTROL_OUT)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# read the kit cells as black boxes, then the design
read_liberty -lib $liberty
read_slang rtl/control.sv
hierarchy -check -top control

# map to the kit's flops and gates
# The mapping minimises area rather than delay: a clock is 500 ns, and every transistor of the
# netlist is evaluated at every time point of a whole-channel transient. Clock-tree cells and
# the power-gating (lpflow) cells are kept out of the logic.
synth -top control -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow* -dont_use *__clk* -script {+strash;dch;map -a;topo}
opt_clean -purge

# tie constants to conb cells
# Each conb drives one constant. Its other output gets a spare net of its own, so that every
# pin of the SPICE netlist is connected.
yosys cd control
proc tie_cells {} {
    set names {}
    foreach entry [tee -q -s result.string select -list t:sky130_fd_sc_hd__conb_1] {
        lappend names [lindex [split $entry /] end]
    }
    return $names
}
set before [tie_cells]
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI
set index 0
foreach cell [tie_cells] {
    if {[lsearch -exact $before $cell] < 0} {
        add -wire tie_spare_$index 1
        connect -port $cell LO tie_spare_$index
        incr index
    }
}
set before [tie_cells]
hilomap -singleton -locell sky130_fd_sc_hd__conb_1 LO
foreach cell [tie_cells] {
    if {[lsearch -exact $before $cell] < 0} {
        add -wire tie_spare_$index 1
        connect -port $cell HI tie_spare_$index
        incr index
    }
}
yosys cd ..
opt_clean

# check and write the netlist
check -assert -noinit
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/control.v
