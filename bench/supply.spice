* oripstat supply current at 10 nA

* use KLU
.option klu

.include $ROOT/bench/fixture.spice
.include $ROOT/ip/channel.spice

* bench levels through their source resistances
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 10
vvrst vrst_source 0 1.3
rvrst vrst_source vrst 10
vvset vset_source 0 0.5
rvset vset_source vset 1k
xibias ibias bias_source

* Lift VCMP above VRST for one decision to place a reset event at 40.25 us.
* A 10 nA conversion lasts 1 ms, far past what a transient of the whole channel may take.
vvcmp vcmp_source 0 pwl(0 0.8 39.9u 0.8 39.95u 1.35 40.4u 1.35 40.45u 0.8)
rvcmp vcmp_source vcmp 1k

* 2 MHz clock and reset release, 5 ns edges through 50 Ohm
vclk clk_source 0 pulse(0 {vdd} 250n 5n 5n 245n 500n)
rclk clk_source clk 50
* RESET_N rises in the middle of a low phase of CLK, away from both edges.
vreset reset_source 0 pwl(0 0 2.125u 0 2.13u {vdd})
rreset reset_source reset_n 50

xchannel vdd 0 we vset vrst vcmp ibias clk reset_n fire
+ count_0 count_1 count_2 count_3 count_4 count_5 count_6 count_7 count_8 count_9 count_10 count_11 count_12 count_13 count_14 ovf ovr valid channel
xcell we 0 randles iana=10n

.control
set num_threads=1
save i(vvdd) i(vclk) v(xchannel.z) v(xchannel.rst_b)
tran 20n 44u

* Mean current over 64 clocks of the ramp
* 64 clocks take every counter bit up to the sixth through whole cycles. The bits above
* toggle at most once, and the routed control costs about 5 s of CPU a clock.
meas tran ramp_current avg i(vvdd) from=6u to=38u
meas tran z_start find v(xchannel.z) at=6u
meas tran z_end find v(xchannel.z) at=38u

* Charge that the clock input draws from the bench clock's high level
* The bench clock charges the CLK pins on each rising edge, which the supply row does not see.
let clock_out = (abs(i(vclk)) - i(vclk)) / 2
meas tran clock_current avg clock_out from=6u to=38u

* Charge of one reset event above the ramp current
meas tran event_charge integ i(vvdd) from=39.5u to=43.5u
meas tran reset_low when v(xchannel.rst_b)=0.5 fall=1 from=39u
let excess = event_charge - ramp_current * 4u

* Spread the event over a conversion of VRST - VCMP
let slope = (z_start - z_end) / 32u
let conversion_time = (1.3 - 0.8) / slope
let idd_ua = abs(ramp_current + excess / conversion_time) * 1e6
let ramp_ua = abs(ramp_current) * 1e6
let event_pc = abs(excess) * 1e12
let conversion_ms = conversion_time * 1e3
let reset_delay_ns = (reset_low - 40.25u) * 1e9
let clock_ua = clock_current * 1e6
echo "clock_ua = $&clock_ua"
echo "ramp_ua = $&ramp_ua"
echo "event_pc = $&event_pc"
echo "conversion_ms = $&conversion_ms"
echo "reset_delay_ns = $&reset_delay_ns"
echo "idd_ua = $&idd_ua"
.endc

.end
