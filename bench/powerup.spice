Power-up of the electrode with the reset switch closed
.option num_threads=1
.include $ROOT/bench/fixture.spice

.param vset=0.6
.param iin=100n
.param step=100n

* Supply through 10 Ohm, reset level, switch gate held low as in standby
VVDD vdd_source 0 {vdd}
RVDD vdd_source vdd 10
VVRST vrst_source 0 1.3
RVRST vrst_source vrst 10
VRSTB rst_b_source 0 0
RRSTB rst_b_source rst_b 50

* VSET steps from 0 V through the bench's 1 kOhm
* The operating point is taken with VSET at 0 V, so the loop and the bias start at rest. With
* VSET at its level an initial condition on WE would start the loop saturated.
VVSET vset_source 0 pwl(0 0 {step} 0 {step + 100n} {vset})
RVSET vset_source vset 1k

* Bias and core as the channel wires them
XBIAS vdd 0 ibias pbias pcas ncas nbias bias
XSOURCE ibias bias_source
XCORE vdd 0 vset we vrst rst_b z x x pbias pcas ncas nbias core

* Comparator input on Z, one gate of its input device size
XCMP 0 z 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Randles cell with its AC coupling at rest, Ci discharged
* The initial condition holds WE at 0 V in the operating point, because at fast the pass device
* leaks more than iin with G at the OTA's lowest level and would leave Ci at about 54 mV. Its
* leak of about 4 uA there charges Ci by 0.4 mV a microsecond once released, so VSET steps
* 100 ns after the start.
XCELL we 0 randles iana={iin}
.ic v(we)=0

.save v(vset_source) v(we) v(xcore.g) v(z) i(vvrst)

.control
op

* Step VSET and hold it until WE has settled
* RD limits the charging current to VSET / (RD + Rs), 57 uA at 0.6 V, which the pass device
* carries, so WE closes in with (RD + Rs) Ci of about 0.1 ms and comes within 1 mV after about
* 0.7 ms. The 20 ns step limit resolves the loop's crossover, which moves to several MHz at
* tens of uA.
tran 10n 3m 0 20n

* Read the pass device's peak, which VRST feeds through the closed switch
meas tran vrst_min min i(vvrst)
let pass_peak_ua = -1e6 * vrst_min
print pass_peak_ua

set wr_singlescale
set wr_vecnames
let vset_v = v(vset_source)
let we_v = v(we)
let g_v = v(xcore.g)
let z_v = v(z)
wrdata powerup.dat vset_v we_v g_v z_v
.endc
.end
