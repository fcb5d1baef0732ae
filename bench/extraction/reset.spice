Reset level after the switch opens
* The model extraction fills in the fields in dollar braces and saves the filled deck by its log.
.include ${header}
.include ${netlist}
.include ${fixture}
.option num_threads=1

* Supply and levels through their source resistances
VVDD vdd_source 0 {vdd}
RVDD vdd_source vdd 10
VVSET vset_source 0 0.5
RVSET vset_source vset 1k
VVRST vrst_source 0 1.3
RVRST vrst_source vrst 10

* Bias
XBIAS vdd 0 ibias pbias pcas ncas nbias bias
XSOURCE ibias bias_source

* Clocked comparator and wire on Z, falling clock edges on whole microseconds
* Both load Z, because the comparator's input capacitance changes with its phase and an AC run
* cannot see that.
VCLOCK clock_source 0 pulse(0 {vdd} 250n 5n 5n 245n 500n)
RCLOCK clock_source clk 50
VCMP cmp_source 0 0.8
RCMP cmp_source vcmp 1k
XCOMPARATOR vdd 0 clk z vcmp 0 fire comparator
CWZ z 0 ${wire_f}

* Open the switch, close it for one clock, open it again
* The control's own buffer cell drives the switch gate, so the feedthrough on Z sees the
* channel's RST_B edge.
VOPEN open_source 0 pwl(0 0 ${first_open_s} 0 ${first_open_edge_s} {vdd} ${close_s} {vdd} ${close_edge_s} 0 ${open_s} 0 ${open_edge_s} {vdd})
ROPEN open_source open 50
XDRIVE open 0 0 vdd vdd rst_b sky130_fd_sc_hd__buf_2

* Pull Z down to the end of a ramp in place of a whole conversion
* Z starts near VCMP, as in the channel, because the jump of Z at the closing edge disturbs the
* loop through the pass device, and that charge belongs to the conversion that follows.
IPULL z 0 pulse(0 ${pull_a} ${pull_s} 10n 10n ${pull_length_s} 1)

* Core, X joined to XS
XCORE vdd 0 vset we vrst rst_b z x x pbias pcas ncas nbias core

* Randles cell behind an ammeter at WE
VWE we we_cell 0
XCELL we_cell 0 randles iana=${current_a}

.control
set num_threads=1
save v(z) v(rst_b) v(vdd_source) i(vwe)
op
let electrode = i(vwe)
echo "electrode_a = $&electrode"
tran 5n ${stop_s}
meas tran supply_level avg v(vdd_source)
let half = supply_level / 2
meas tran z_pulled find v(z) at=${close_s}
meas tran open_time when v(rst_b)=$&half rise=2
let early_time = open_time + ${early_s}
let late_time = open_time + ${late_s}
meas tran z_early find v(z) at=$&early_time
meas tran z_late find v(z) at=$&late_time
echo "z_pulled_v = $&z_pulled"
echo "open_s = $&open_time"
echo "z_early_v = $&z_early"
echo "z_late_v = $&z_late"
.endc
.end
