* oripstat channel converting 100 nA

.include $ROOT/bench/fixture.spice
.include $ROOT/ip/channel.spice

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
vreset reset_source 0 pwl(0 0 1u 0 1.005u {vdd})
rreset reset_source reset_n 50

xchannel vdd 0 we vset vrst vcmp ibias clk reset_n fire channel
xcell we 0 randles iana=100n

.control
set num_threads=1
save v(xchannel.rst_b) v(xchannel.z) v(fire) v(vdd_source)
tran 20n 248u

* Count clock periods between the first two reset assertions
meas tran supply_level avg v(vdd_source)
let half = supply_level / 2
meas tran first_reset when v(xchannel.rst_b)=$&half fall=1
meas tran second_reset when v(xchannel.rst_b)=$&half fall=2
meas tran z_low min v(xchannel.z) from=first_reset to=second_reset
meas tran z_high max v(xchannel.z) from=first_reset to=second_reset
let count = (second_reset - first_reset) / 500n
echo "count = $&count"
echo "z_low_v = $&z_low"
echo "z_high_v = $&z_high"
.endc

.end
