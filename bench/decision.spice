* Decision path testbench

.option num_threads=1
.include $ROOT/bench/fixture.spice

.param period=500n
.param release=2.125u
.param ramp_start=10u
.param ramp_peak=110u
.param ramp_end=210u
.param assert=247u

* feed each block through its own ammeter
vsupply supply 0 {vdd}
rsupply supply vdd 10
vcomparator_current vdd vdd_comparator 0
vcontrol_current vdd vdd_control 0

* drive the clock, first rising edge at 250 ns
vclock clock_source 0 pulse(0 {vdd} 250n 5n 5n 245n {period})
rclock clock_source clk 50

* release RESET_N in a low phase and assert it again at the end
vreset reset_source 0 pwl(0 0 {release} 0 {release+5n} {vdd} {assert} {vdd} {assert+5n} 0)
rreset reset_source reset_n 50

* set the comparator threshold
vcmp cmp_source 0 0.8
rcmp cmp_source vcmp 1k

* stand in for the core
* Eleven 30 x 30 um MIM units make 20 pF, and the switch is the core's own size.
xcz z 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
iz z 0 100n
vrst rst_source 0 1.3
rrst rst_source vrst 10
xswitch z rst_b vrst vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* connect the blocks under test
* The control is cut at its analog boundary. Its seven transistor cells are on their own ammeter,
* and its logic runs in Icarus and draws nothing.
xcomparator vdd_comparator 0 compare_clk z vcmp fire_reset fire comparator
xcontrol vdd_control 0 clk reset_n fire rst_b compare_clk fire_reset
+ count_0 count_1 count_2 count_3 count_4 count_5 count_6 count_7 count_8 count_9 count_10 count_11 count_12 count_13 count_14 ovf ovr valid control_cut

* sweep a second comparator slowly
* The triangle moves 0.3 mV per clock, so each trip is resolved to 0.3 mV and the decision at
* the trip edge sees less than 0.3 mV of overdrive.
vprobe probe_source 0 pwl(0 0.77 {ramp_start} 0.77 {ramp_peak} 0.83 {ramp_end} 0.77)
rprobe probe_source probe_in 1k
rprobe_ref cmp_source probe_ref 1k
xprobe vdd 0 clk probe_in probe_ref 0 probe_fire comparator

.tran 20n 250u

* Keep ngspice's own truncation-error factor of 7, which it drops to 1 once a deck holds XSPICE
* devices, as in the channel bench
* In batch mode ngspice runs this block first and then the .tran line above, so the block must not
* run it again: the co-simulation cannot start twice in one deck.
.control
set num_threads=1
set xtrtol=7
.endc

* measure the conversion interval and the reset pulse
.meas tran reset_first when v(rst_b)={vdd/2} fall=1
.meas tran reset_second when v(rst_b)={vdd/2} fall=2
.meas tran release_first when v(rst_b)={vdd/2} rise=2
.meas tran count param='(reset_second-reset_first)/period'
.meas tran rst_clocks param='(release_first-reset_first)/period'

* measure the asynchronous assertion and the synchronised release
.meas tran assert_delay trig v(reset_n) val={vdd/2} fall=1 targ v(rst_b) val={vdd/2} fall=3
.meas tran assert_ns param='assert_delay*1e9'
.meas tran release_start when v(rst_b)={vdd/2} rise=1
.meas tran release_clocks param='(release_start-release)/period'

* measure the control delay from CLK falling and the RST_B edges
* The delay runs through the logic's clock tree and register with the corner's SDF delays, and
* the RST_B edges are those of the transistor driver.
.meas tran clock_fall_before param='floor((reset_first-502.5n)/period)*period+502.5n'
.meas tran control_delay_ns param='(reset_first-clock_fall_before)*1e9'
.meas tran rst_b_fall trig v(rst_b) val={0.9*vdd} fall=1 targ v(rst_b) val={0.1*vdd} fall=1
.meas tran rst_b_rise trig v(rst_b) val={0.1*vdd} rise=2 targ v(rst_b) val={0.9*vdd} rise=2
.meas tran rst_b_fall_ns param='rst_b_fall*1e9'
.meas tran rst_b_rise_ns param='rst_b_rise*1e9'

* measure the comparator delay at the end of the first conversion
* CLK reaches the comparator through the control's transistor clock gate.
.meas tran fire_first when v(fire)={vdd/2} rise=1 td=10u
.meas tran clock_rise_before param='floor((fire_first-252.5n)/period)*period+252.5n'
.meas tran delay_ns param='(fire_first-clock_rise_before)*1e9'
.meas tran z_trip find v(z) when v(fire)={vdd/2} rise=1 td=10u

* measure the kickback on the 1 kOhm reference node over one clock
.meas tran vcmp_max max v(vcmp) from=100u to=100.5u
.meas tran vcmp_min min v(vcmp) from=100u to=100.5u
.meas tran kickback_mv param='(vcmp_max-vcmp_min)*1e3'

* measure Z when the switch opens
.meas tran z_reset_v find v(z) when v(rst_b)={vdd/2} rise=2

* measure the trip levels and delays of the second comparator
* The trips are read on the ramp source, because the input node carries the kickback at the
* instant FIRE switches.
.meas tran probe_up when v(probe_fire)={vdd/2} fall=1 td={ramp_start}
.meas tran probe_down when v(probe_fire)={vdd/2} rise=1 td={ramp_peak}
.meas tran trip_up find v(probe_source) when v(probe_fire)={vdd/2} fall=1 td={ramp_start}
.meas tran trip_down find v(probe_source) when v(probe_fire)={vdd/2} rise=1 td={ramp_peak}
.meas tran reference find v(cmp_source) at={ramp_peak}
.meas tran offset_mv param='((trip_up+trip_down)/2-reference)*1e3'
.meas tran hysteresis_mv param='(trip_up-trip_down)*1e3'
.meas tran delay_fall_ns param='(probe_up-floor((probe_up-252.5n)/period)*period-252.5n)*1e9'
.meas tran delay_rise_ns param='(probe_down-floor((probe_down-252.5n)/period)*period-252.5n)*1e9'

* measure the mean supply current after release
.meas tran comparator_mean avg i(vcomparator_current) from=5u to=245u
.meas tran control_mean avg i(vcontrol_current) from=5u to=245u
.meas tran idd_comparator_ua param='abs(comparator_mean)*1e6'
.meas tran idd_boundary_cells_ua param='abs(control_mean)*1e6'

.end
