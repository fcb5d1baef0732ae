"""Block decks of the model extraction"""

# Every deck is formatted with header, netlist and fixture (absolute paths).
# Doubled braces are ngspice parameter expressions.

Z_NODE_VOLTAGES = (0.8, 0.925, 1.05, 1.175, 1.3)
PROBE_HZ = 100e3
TRANSFER_Z_V = 1.05
TRANSFER_POINTS = 11
RESET_CURRENTS_A = (100e-9, 10e-9)
RESET_FIRST_OPEN_S = 1.005e-6
RESET_PULL_S = 1.1e-6
RESET_PULL_LENGTH_S = 1e-6
RESET_CLOSE_S = 3.005e-6
RESET_OPEN_S = 3.505e-6
RESET_EARLY_S = 1e-6
RESET_LATE_S = 11e-6
Z_WIRE_F = 16e-15

# The channel as the channel bench wires it, with the control cut at its analog boundary, so
# that its logic runs in Icarus and a clock costs a fraction of a second.
CHANNEL = """oripstat channel, one conversion after RESET_N
.include {header}
.include {netlist}
.include {fixture}
.include {channel}
.option num_threads=1

* use KLU, as the channel bench does
.option klu

* bench levels through their source resistances
vvdd vdd_source 0 {{vdd}}
rvdd vdd_source vdd 10
vvrst vrst_source 0 1.3
rvrst vrst_source vrst 10
vvset vset_source 0 0.5
rvset vset_source vset 1k
vvcmp vcmp_source 0 0.8
rvcmp vcmp_source vcmp 1k
xibias ibias bias_source

* 2 MHz clock and reset release, 5 ns edges through 50 Ohm
vclk clk_source 0 pulse(0 {{vdd}} 250n 5n 5n 245n 500n)
rclk clk_source clk 50
* RESET_N rises in the middle of a low phase of CLK, away from both edges.
vreset reset_source 0 pwl(0 0 1.125u 0 1.13u {{vdd}})
rreset reset_source reset_n 50

xchannel vdd 0 we vset vrst vcmp ibias clk reset_n fire
+ count_0 count_1 count_2 count_3 count_4 count_5 count_6 count_7 count_8 count_9 count_10 count_11 count_12 count_13 count_14 ovf ovr valid channel_cut
xcell we 0 randles iana={current_a}

.control
set num_threads=1

* Keep ngspice's own truncation-error factor of 7, as the channel bench does
set xtrtol=7
save v(xchannel.rst_b) v(vdd_source)
* Run to RST_B's release, then on to its first assertion, and end 100 ns after it
* A clock costs about 2 s of CPU, so the run ends with the conversion: 210 clocks at typical and
* 186 at fast instead of 253. 0.8 V lies below half the supply at every corner.
stop when v(xchannel.rst_b) > 0.8
tran 20n {stop_s}
let t_stop = time[length(time) - 1]
if t_stop < {stop_s} - 1e-9
  delete all
  stop when v(xchannel.rst_b) < 0.8
  resume
end
let t_stop = time[length(time) - 1]
if t_stop < {stop_s} - 1e-9
  delete all
  let t_end = t_stop + 100n
  stop when time > $&t_end
  resume
end
meas tran supply_level avg v(vdd_source)
let half = supply_level / 2
meas tran release_time when v(xchannel.rst_b)=$&half rise=1
meas tran assertion_time when v(xchannel.rst_b)=$&half fall=1
echo "release_s = $&release_time"
echo "assertion_s = $&assertion_time"
.endc
.end
"""
