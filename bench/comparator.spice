* Comparator offset testbench

.option num_threads=1

.param period=500n
.param low=0.785
.param high=0.815
.param ramp_start=5u
.param ramp_peak=55u
.param ramp_end=105u

* feed the comparator through an ammeter
vsupply supply 0 {vdd}
rsupply supply vdd 10
vcomparator_current vdd vdd_comparator 0

* drive the clock, first rising edge at 250 ns
vclock clock_source 0 pulse(0 {vdd} 250n 5n 5n 245n {period})
rclock clock_source clk 50

* set the threshold
vreference reference_source 0 0.8
rreference reference_source vref 1k

* sweep VIN up and down through the threshold on 20 pF of MIM, as Z loads it
* The triangle moves 0.3 mV per clock, so each trip is resolved to 0.3 mV. The 30 mV span
* covers about 5 sigma of offset on either side.
vramp ramp_source 0 pwl(0 {low} {ramp_start} {low} {ramp_peak} {high} {ramp_end} {low})
rramp ramp_source vin 1k
xhold vin 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11

* connect the comparator, FIRE loaded by one gate input
xcomparator vdd_comparator 0 clk vin vref 0 fire comparator
xload fire vdd vdd 0 0 vdd vdd load_out sky130_fd_sc_hd__a21boi_0

.save v(fire) v(ramp_source) v(reference_source) v(vref) i(vcomparator_current)
.tran 5n 106u

* measure the trip levels on the ramp source
* The input node carries the kickback at the instant FIRE switches, so the source is read.
.meas tran fire_up when v(fire)={vdd/2} fall=1 td={ramp_start}
.meas tran fire_down when v(fire)={vdd/2} rise=1 td={ramp_peak}
.meas tran trip_up find v(ramp_source) when v(fire)={vdd/2} fall=1 td={ramp_start}
.meas tran trip_down find v(ramp_source) when v(fire)={vdd/2} rise=1 td={ramp_peak}
.meas tran reference find v(reference_source) at={ramp_peak}
.meas tran offset_mv param='((trip_up+trip_down)/2-reference)*1e3'
.meas tran hysteresis_mv param='(trip_up-trip_down)*1e3'

* measure the decision delay at both trips, from the CLK edge at half swing
.meas tran delay_fall_ns param='(fire_up-floor((fire_up-252.5n)/period)*period-252.5n)*1e9'
.meas tran delay_rise_ns param='(fire_down-floor((fire_down-252.5n)/period)*period-252.5n)*1e9'

* measure the kickback on the 1 kOhm reference node over the sweep
.meas tran vref_max max v(vref) from={ramp_start} to={ramp_end}
.meas tran vref_min min v(vref) from={ramp_start} to={ramp_end}
.meas tran kickback_mv param='(vref_max-vref_min)*1e3'

* measure the mean supply current over whole clocks of the sweep
.meas tran supply_mean avg i(vcomparator_current) from={ramp_start} to={ramp_end}
.meas tran idd_ua param='abs(supply_mean)*1e6'

.end
