* oripstat channel in standby

* use KLU
.option klu

.include $ROOT/bench/fixture.spice
.include $ROOT/ip/channel.spice

* RESET_N stays low unless release_at and assert_at fall inside the run
.param release_at=1 assert_at=2 vcmp_level=0.8

* bench levels through their source resistances
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 10
vvrst vrst_source 0 1.3
rvrst vrst_source vrst 10
vvset vset_source 0 0.5
rvset vset_source vset 1k
vvcmp vcmp_source 0 {vcmp_level}
rvcmp vcmp_source vcmp 1k
xibias ibias bias_source

* 2 MHz clock and RESET_N, 5 ns edges through 50 Ohm
vclk clk_source 0 pulse(0 {vdd} 250n 5n 5n 245n 500n)
rclk clk_source clk 50
vreset reset_source 0 pwl(0 0 {release_at} 0 {release_at + 5n} {vdd} {assert_at} {vdd} {assert_at + 5n} 0)
rreset reset_source reset_n 50

xchannel vdd 0 we vset vrst vcmp ibias clk reset_n fire
+ count_0 count_1 count_2 count_3 count_4 count_5 count_6 count_7 count_8 count_9 count_10 count_11 count_12 count_13 count_14 ovf ovr valid channel
xcell we 0 randles iana=100n

.control
set num_threads=1
save i(vvdd) i(vclk) v(clk) v(reset_n) v(fire) v(vdd_source) v(xchannel.compare_clk) v(xchannel.fire_reset)
+ v(xchannel.rst_b) v(xchannel.z) v(we) v(vset)
tran 20n 10u

meas tran supply_level avg v(vdd_source)
let half = supply_level / 2
meas tran reset_peak max v(reset_n)

if reset_peak < half

  * Supply current over the last 16 clocks of standby
  meas tran supply_current avg i(vvdd) from=2u to=10u
  let clock_out = (abs(i(vclk)) - i(vclk)) / 2
  meas tran clock_current avg clock_out from=2u to=10u
  meas tran fire_v max v(fire)
  meas tran compare_clk_v max v(xchannel.compare_clk)
  meas tran z_v avg v(xchannel.z) from=2u to=10u
  meas tran electrode_v avg v(we) from=2u to=10u
  let idd_ua = abs(supply_current) * 1e6
  let clock_ua = clock_current * 1e6
  echo "idd_ua = $&idd_ua"
  echo "clock_ua = $&clock_ua"
  echo "compare_clk_v = $&compare_clk_v"
  echo "z_v = $&z_v"
  echo "electrode_v = $&electrode_v"
  echo "fire_v = $&fire_v"

else

  * Comparator clock and FIRE around the last RESET_N assertion
  * The last pulse of the comparator's clock must be a whole high phase, and FIRE must fall
  * and stay low. The supply is averaged over 10 whole clocks from one clock after the
  * assertion.
  meas tran released when v(reset_n)=$&half rise=1
  meas tran asserted when v(reset_n)=$&half fall=last
  meas tran fire_high_v max v(fire) from=$&released to=$&asserted
  meas tran edge when v(clk)=$&half rise=1 from=$&asserted
  let lead_ns = (edge - asserted) * 1e9
  meas tran last_rise when v(xchannel.compare_clk)=$&half rise=last
  meas tran last_fall when v(xchannel.compare_clk)=$&half fall=last
  let pulse_ns = (last_fall - last_rise) * 1e9
  let after_ns = (last_rise - asserted) * 1e9
  let settled = asserted + 500n
  meas tran fire_v max v(fire) from=$&settled to=10u
  meas tran fire_end_v find v(fire) at=10u
  meas tran compare_clk_v max v(xchannel.compare_clk) from=$&settled to=10u
  let settled_end = settled + 5u
  meas tran supply_current avg i(vvdd) from=$&settled to=$&settled_end
  let idd_ua = abs(supply_current) * 1e6
  echo "fire_high_v = $&fire_high_v"
  echo "lead_ns = $&lead_ns"
  echo "last_pulse_ns = $&pulse_ns"
  echo "last_rise_after_ns = $&after_ns"
  echo "compare_clk_v = $&compare_clk_v"
  echo "fire_end_v = $&fire_end_v"
  echo "fire_v = $&fire_v"
  echo "idd_ua = $&idd_ua"

end
.endc

.end
