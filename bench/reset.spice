oripstat channel, one decision and one reset (${label})
* The reset case fills in the fields in dollar braces and saves the filled deck beside its log.
.include ${header}
.include ${netlist}
.include ${fixture}
.include ${channel}
.option num_threads=1

* Use KLU, as the channel bench does
.option klu

* Bench levels through their source resistances
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 10
vvset vset_source 0 0.5
rvset vset_source vset 1k
vvcmp vcmp_source 0 0.8
rvcmp vcmp_source vcmp 1k
xibias ibias bias_source

* Hold Z just above VCMP through the reset, then step VRST to its level once the switch is open
vvrst vrst_source 0 pwl(0 ${start_v} ${step_s} ${start_v} ${step_end_s} ${vrst_v})
rvrst vrst_source vrst 10

* 2 MHz clock and reset release, 5 ns edges through 50 Ohm
vclk clk_source 0 pulse(0 {vdd} 250n 5n 5n 245n 500n)
rclk clk_source clk 50
vreset reset_source 0 pwl(0 0 ${release_s} 0 ${release_end_s} {vdd})
rreset reset_source reset_n 50

xchannel vdd 0 we vset vrst vcmp ibias clk reset_n fire
+ count_0 count_1 count_2 count_3 count_4 count_5 count_6 count_7 count_8 count_9 count_10 count_11 count_12 count_13 count_14 ovf ovr valid ${subckt}
xcell we 0 randles iana=100n

.control
set num_threads=1

* Keep ngspice's own truncation-error factor of 7, which it drops to 1 once a deck holds XSPICE
* devices, as the channel bench does
set xtrtol=7
${saves}
tran 20n ${stop_s}

* Length of the reset after the decision, Z at its end and its swing
meas tran supply_level avg v(vdd_source)
let half = supply_level / 2
meas tran release when v(xchannel.rst_b)=$&half rise=1
meas tran decision when v(fire)=$&half rise=1
meas tran first_reset when v(xchannel.rst_b)=$&half fall=1
meas tran first_open when v(xchannel.rst_b)=$&half rise=2
let before_reset = first_reset - ${before_reset_s}
meas tran z_before find v(xchannel.z) at=$&before_reset
meas tran z_reset find v(xchannel.z) at=$&first_open
meas tran vrst_reset find v(vrst) at=$&first_open
let rst_clocks = (first_open - first_reset) / ${period_s}
let z_reset_error_mv = (z_reset - vrst_reset) * 1e3
let reset_swing_v = z_reset - z_before

* Write the waveforms for the comparison of the runs
set wr_singlescale
set wr_vecnames
${writes}

echo "supply_v = $&supply_level"
echo "release_s = $&release"
echo "decision_s = $&decision"
echo "first_reset_s = $&first_reset"
echo "rst_clocks = $&rst_clocks"
echo "z_before_v = $&z_before"
echo "z_reset_v = $&z_reset"
echo "z_reset_error_mv = $&z_reset_error_mv"
echo "reset_swing_v = $&reset_swing_v"
.endc
.end
