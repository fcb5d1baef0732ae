* oripstat channel converting 100 nA

* use KLU
* It ran a 20 us slice of this deck at typical in 161 s of CPU, against 176 s with Sparse 1.3.
.option klu

.include $ROOT/bench/fixture.spice
.include $ROOT/bench/channel_cut.spice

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
xcell we 0 randles iana=100n

.control
set num_threads=1
save v(xchannel.rst_b) v(xchannel.z) v(vrst) i(vvrst) v(fire) v(vdd_source) v(valid)
+ v(count_0) v(count_1) v(count_2) v(count_3) v(count_4) v(count_5) v(count_6) v(count_7) v(count_8) v(count_9) v(count_10) v(count_11) v(count_12) v(count_13) v(count_14)
* Run one conversion, at most 250 clocks, and read COUNT 250 ns after VALID first rises
let stop_time = 125u
source $ROOT/bench/first_conversion.control

* Swing of Z over the conversion
meas tran release when v(xchannel.rst_b)=$&half rise=1
meas tran first_reset when v(xchannel.rst_b)=$&half fall=1
meas tran z_low min v(xchannel.z) from=release to=first_reset
meas tran z_high max v(xchannel.z) from=release to=first_reset

* Length of the first reset after a decision and Z at its end
meas tran first_open when v(xchannel.rst_b)=$&half rise=2
meas tran z_reset find v(xchannel.z) at=$&first_open
meas tran vrst_reset find v(vrst) at=$&first_open
let rst_clocks = (first_open - first_reset) / 500n
let z_reset_error_mv = (z_reset - vrst_reset) * 1e3

* Peak current out of VRST during that reset
let vrst_current = -i(vvrst)
meas tran vrst_peak max vrst_current from=$&first_reset to=$&first_open
let vrst_peak_ma = vrst_peak * 1e3

echo "count = $&count"
echo "z_low_v = $&z_low"
echo "z_high_v = $&z_high"
echo "rst_clocks = $&rst_clocks"
echo "z_reset_v = $&z_reset"
echo "z_reset_error_mv = $&z_reset_error_mv"
echo "vrst_peak_ma = $&vrst_peak_ma"
.endc

.end
