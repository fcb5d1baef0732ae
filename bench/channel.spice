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
* Keep ngspice's own truncation-error factor of 7, which it drops to 1 once a deck holds XSPICE
* devices. The benches of the whole control run at 7 as well, and 1 doubled the cost of a clock.
set xtrtol=7
save v(xchannel.rst_b) v(xchannel.z) v(vrst) i(vvrst) v(fire) v(vdd_source) v(valid)
+ v(count_0) v(count_1) v(count_2) v(count_3) v(count_4) v(count_5) v(count_6) v(count_7) v(count_8) v(count_9) v(count_10) v(count_11) v(count_12) v(count_13) v(count_14)
* Run one conversion, at most 250 clocks, and end 400 ns after VALID first rises
* A clock costs about 2 s of CPU with the cut control, so the run stops once COUNT can be read
* in the middle of the first VALID pulse: 210 clocks at typical and 187 at fast instead of 250.
* 0.8 V lies below half the supply at every corner, and VALID's edge is 50 ps.
stop when v(valid) > 0.8
tran 20n 125u
let t_valid = time[length(time) - 1]
if t_valid < 124.9e-6
  delete all
  let t_end = t_valid + 400n
  stop when time > $&t_end
  resume
end

* Read COUNT in the middle of the first VALID pulse
* The first conversion after RESET_N counts like every other.
meas tran supply_level avg v(vdd_source)
let half = supply_level / 2
let word_low = 1*(v(count_0) gt half) + 2*(v(count_1) gt half) + 4*(v(count_2) gt half) + 8*(v(count_3) gt half) + 16*(v(count_4) gt half)
let word_middle = 32*(v(count_5) gt half) + 64*(v(count_6) gt half) + 128*(v(count_7) gt half) + 256*(v(count_8) gt half) + 512*(v(count_9) gt half)
let word_high = 1024*(v(count_10) gt half) + 2048*(v(count_11) gt half) + 4096*(v(count_12) gt half) + 8192*(v(count_13) gt half) + 16384*(v(count_14) gt half)
let word = word_low + word_middle + word_high
meas tran first_valid when v(valid)=$&half rise=1
let first_sample = first_valid + 250n
meas tran count find word at=$&first_sample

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
