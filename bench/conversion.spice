oripstat channel, one conversion after RESET_N, transistor blocks and cut control
* The agreement bench fills in the fields in dollar braces and saves the filled deck by its log.
.include ${header}
.include ${netlist}
.include ${fixture}
.include ${channel}
.option num_threads=1

* use KLU, as the channel bench does
.option klu

* bench levels through their source resistances
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 10
vvrst vrst_source 0 1.3
rvrst vrst_source vrst 10
vvset vset_source 0 0.5
rvset vset_source vset 1k
vvcmp vcmp_source 0 0.8
rvcmp vcmp_source vcmp 1k
xibias ibias bias_source

* 2 MHz clock and reset release, 5 ns edges through 50 Ohm
vclk clk_source 0 pulse(0 {vdd} 250n 5n 5n 245n 500n)
rclk clk_source clk 50
* RESET_N rises in the middle of a low phase of CLK, away from both edges.
vreset reset_source 0 pwl(0 0 1.125u 0 1.13u {vdd})
rreset reset_source reset_n 50

xchannel vdd 0 we vset vrst vcmp ibias clk reset_n fire
+ count_0 count_1 count_2 count_3 count_4 count_5 count_6 count_7 count_8 count_9 count_10 count_11 count_12 count_13 count_14 ovf ovr valid channel_cut
xcell we 0 randles iana=${current_a}

.control
set num_threads=1
save v(xchannel.rst_b) v(vdd_source) v(valid)
+ v(count_0) v(count_1) v(count_2) v(count_3) v(count_4) v(count_5) v(count_6) v(count_7) v(count_8) v(count_9) v(count_10) v(count_11) v(count_12) v(count_13) v(count_14)

* Run one conversion and read COUNT in the first VALID pulse
let stop_time = ${stop_s}
source ${first_conversion}

* RST_B's release and its first assertion
meas tran release_time when v(xchannel.rst_b)=$&half rise=1
meas tran assertion_time when v(xchannel.rst_b)=$&half fall=1
echo "release_s = $&release_time"
echo "assertion_s = $&assertion_time"
echo "count_word = $&count"
.endc
.end
