"""Block decks of the model extraction"""

# Every deck is formatted with header, netlist and fixture (absolute paths).
# Doubled braces are ngspice parameter expressions.

Z_NODE_VOLTAGES = (0.8, 0.925, 1.05, 1.175, 1.3)
PROBE_HZ = 100e3
TRANSFER_Z_V = 1.05
TRANSFER_POINTS = 11
RESET_CURRENTS_A = (100e-9, 10e-9)
RESET_FIRST_OPEN_S = 1.005e-6
RESET_PULL_S = 1.1e-6
RESET_PULL_LENGTH_S = 1e-6
RESET_CLOSE_S = 3.005e-6
RESET_OPEN_S = 3.505e-6
RESET_EARLY_S = 1e-6
RESET_LATE_S = 11e-6
Z_WIRE_F = 16e-15

Z_NODE = """Capacitance and leakage of Z
.include {header}
.include {netlist}
.include {fixture}
.option num_threads=1

* Lower gmin to keep its 1 pS per junction out of a picoampere figure
.option gmin=1e-15
.param vz=1.05

* Supply, levels, bias and comparator load, and the channel's wire on Z
XSURROUNDINGS vdd vset vrst rst_b z pbias pcas ncas nbias ibias core_surroundings
CWZ z 0 {wire_f}

* Hold Z with a small AC drive
VZ z_source 0 dc {{vz}} ac 1
RZ z_source z 10

* Core, X joined to XS
XCORE vdd 0 vset we vrst rst_b z x x pbias pcas ncas nbias core

* Randles cell with no analyte current and Rct taken out
XCELL we 0 randles iana=0 rct=1e15

.control
set num_threads=1
set vz_list = ( )
set leak_list = ( )
set cap_list = ( )

* Step Z over the ramp, leakage from the operating point and C from the AC current
foreach level {levels}
  alterparam vz = $level
  reset
  op
  let leak_now = -i(vz)
  set leak_list = ( $leak_list $&leak_now )
  ac lin 1 {probe_hz} {probe_hz}
  let cap_now = -imag(i(vz)) / (2 * pi * {probe_hz})
  set cap_list = ( $cap_list $&cap_now )
  set vz_list = ( $vz_list $level )
  destroy all
end

* Write the sweep
setplot new
compose vz values $vz_list
compose leak values $leak_list
compose cap values $cap_list
set wr_singlescale
set wr_vecnames
wrdata {data} leak cap
echo "z_node_done = 1"
.endc
.end
"""

TRANSFER = """Conveyor transfer with Z held mid-ramp
.include {header}
.include {netlist}
.include {fixture}
.option num_threads=1
.param analyte=1n

* Supply, levels, bias and comparator load
XSURROUNDINGS vdd vset vrst rst_b z pbias pcas ncas nbias ibias core_surroundings

* Hold Z, and measure the current into it
VZ z_source 0 {z_v}
RZ z_source z 10

* Core, X joined to XS
XCORE vdd 0 vset we vrst rst_b z x x pbias pcas ncas nbias core

* Randles cell behind an ammeter at WE
VWE we we_cell 0
XCELL we_cell 0 randles iana={{analyte}}

.control
set num_threads=1
let points = {points}
let index = 0
set analyte_list = ( )
set ix_list = ( )
set iz_list = ( )

* Step the analyte current from 1 nA to 100 nA, log-spaced
while index < points
  let analyte_now = 1e-9 * 10 ^ (2 * index / (points - 1))
  alterparam analyte = $&analyte_now
  reset
  op
  let ix_now = i(vwe)
  let iz_now = -i(vz)
  set analyte_list = ( $analyte_list $&analyte_now )
  set ix_list = ( $ix_list $&ix_now )
  set iz_list = ( $iz_list $&iz_now )
  destroy all
  let index = index + 1
end

* Write the sweep
setplot new
compose analyte values $analyte_list
compose ix values $ix_list
compose iz values $iz_list
set wr_singlescale
set wr_vecnames
wrdata {data} ix iz
echo "transfer_done = 1"
.endc
.end
"""

# The switch gate is driven by the control's own buffer cell, so that the feedthrough
# on Z sees the channel's RST_B edge. A bench current pulls Z down to about VCMP before the
# one-clock reset, because the jump of Z at the closing edge disturbs the loop through the
# pass device, and that charge belongs to the conversion that follows. The clocked
# comparator and the channel's wire estimate load Z, because the comparator's input
# capacitance changes with its phase and an AC run cannot see that.
RESET = """Reset level after the switch opens
.include {header}
.include {netlist}
.include {fixture}
.option num_threads=1

* Supply and levels through their source resistances
VVDD vdd_source 0 {{vdd}}
RVDD vdd_source vdd 10
VVSET vset_source 0 0.5
RVSET vset_source vset 1k
VVRST vrst_source 0 1.3
RVRST vrst_source vrst 10

* Bias
XBIAS vdd 0 ibias pbias pcas ncas nbias bias
XSOURCE ibias bias_source

* Clocked comparator and wire on Z, falling clock edges on whole microseconds
VCLOCK clock_source 0 pulse(0 {{vdd}} 250n 5n 5n 245n 500n)
RCLOCK clock_source clk 50
VCMP cmp_source 0 0.8
RCMP cmp_source vcmp 1k
XCOMPARATOR vdd 0 clk z vcmp 0 fire comparator
CWZ z 0 {wire_f}

* Open the switch, close it for one clock, open it again
VOPEN open_source 0 pwl(0 0 {first_open_s} 0 {first_open_edge_s} {{vdd}} {close_s} {{vdd}} {close_edge_s} 0 {open_s} 0 {open_edge_s} {{vdd}})
ROPEN open_source open 50
XDRIVE open 0 0 vdd vdd rst_b sky130_fd_sc_hd__buf_2

* Pull Z down to the end of a ramp in place of a whole conversion
IPULL z 0 pulse(0 {pull_a} {pull_s} 10n 10n {pull_length_s} 1)

* Core, X joined to XS
XCORE vdd 0 vset we vrst rst_b z x x pbias pcas ncas nbias core

* Randles cell behind an ammeter at WE
VWE we we_cell 0
XCELL we_cell 0 randles iana={current_a}

.control
set num_threads=1
save v(z) v(rst_b) v(vdd_source) i(vwe)
op
let electrode = i(vwe)
echo "electrode_a = $&electrode"
tran 5n {stop_s}
meas tran supply_level avg v(vdd_source)
let half = supply_level / 2
meas tran z_pulled find v(z) at={close_s}
meas tran open_time when v(rst_b)=$&half rise=2
let early_time = open_time + {early_s}
let late_time = open_time + {late_s}
meas tran z_early find v(z) at=$&early_time
meas tran z_late find v(z) at=$&late_time
echo "z_pulled_v = $&z_pulled"
echo "open_s = $&open_time"
echo "z_early_v = $&z_early"
echo "z_late_v = $&z_late"
.endc
.end
"""

# The ramp falls 0.6 mV per clock, so the trip is resolved to 0.6 mV.
COMPARATOR = """Comparator trip level and delay on a falling input
.include {header}
.include {netlist}
.option num_threads=1

* Supply, clock and threshold as in the channel
VSUPPLY supply 0 {{vdd}}
RSUPPLY supply vdd 10
VCLOCK clock_source 0 pulse(0 {{vdd}} 250n 5n 5n 245n 500n)
RCLOCK clock_source clk 50
VCMP cmp_source 0 0.8
RCMP cmp_source vcmp 1k

* Falling input ramp on 20 pF of MIM, as Z
* Kickback then moves VCMP through its 1 kOhm and leaves the input nearly still, as in the
* channel. With the ramp through 1 kOhm alone both inputs moved, and the trip read 1.2 mV
* high.
VRAMP ramp_source 0 pwl(0 {ramp_high} {ramp_start_s} {ramp_high} {ramp_end_s} {ramp_low})
RRAMP ramp_source vin 1k
XHOLD vin 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11

* Comparator, FIRE loaded by one gate input of a cell that the control's netlist brings
XCOMPARATOR vdd 0 clk vin vcmp 0 fire comparator
XLOAD fire 0 0 0 vdd vdd load_out sky130_fd_sc_hd__nor2_1

.control
set num_threads=1
save v(fire) v(ramp_source) v(supply)
tran 5n {stop_s}
meas tran supply_level avg v(supply)
let half = supply_level / 2
meas tran fire_time when v(fire)=$&half rise=1
let edge_time = floor((fire_time - 252.5n) / 500n) * 500n + 252.5n
meas tran trip find v(ramp_source) at=$&edge_time
echo "fire_s = $&fire_time"
echo "edge_s = $&edge_time"
echo "trip_v = $&trip"
.endc
.end
"""

# The channel's conversion deck is bench/conversion.spice, with the control cut at its analog
# boundary.
CHANNEL = "conversion.spice"
