Comparator trip level and delay on a falling input
* The model extraction fills in the fields in dollar braces and saves the filled deck by its log.
.include ${header}
.include ${netlist}
.option num_threads=1

* Supply, clock and threshold as in the channel
VSUPPLY supply 0 {vdd}
RSUPPLY supply vdd 10
VCLOCK clock_source 0 pulse(0 {vdd} 250n 5n 5n 245n 500n)
RCLOCK clock_source clk 50
VCMP cmp_source 0 0.8
RCMP cmp_source vcmp 1k

* Falling input ramp on 20 pF of MIM, as Z
* The ramp falls 0.6 mV per clock, so the trip is resolved to 0.6 mV.
* Kickback then moves VCMP through its 1 kOhm and leaves the input nearly still, as in the
* channel. With the ramp through 1 kOhm alone both inputs moved, and the trip read 1.2 mV
* high.
VRAMP ramp_source 0 pwl(0 ${ramp_high} ${ramp_start_s} ${ramp_high} ${ramp_end_s} ${ramp_low})
RRAMP ramp_source vin 1k
XHOLD vin 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11

* Comparator, FIRE loaded by one gate input of a cell that the control's netlist brings
XCOMPARATOR vdd 0 clk vin vcmp 0 fire comparator
XLOAD fire 0 0 0 vdd vdd load_out sky130_fd_sc_hd__nor2_1

.control
set num_threads=1
save v(fire) v(ramp_source) v(supply)
tran 5n ${stop_s}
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
