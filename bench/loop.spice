Conveyor loop gain by Tian's method
.option num_threads=1
.include $ROOT/bench/fixture.spice

* Supply and levels
VVDD vdd_source 0 {vdd}
RVDD vdd_source vdd 10
VVSET vset_source 0 {vset}
RVSET vset_source vset 1k
VVRST vrst_source 0 1.3
RVRST vrst_source vrst 10
VRSTB rst_b_source 0 {vdd}
RRSTB rst_b_source rst_b 50

* Hold Z mid-ramp
VZ z_source 0 1.05
RZ z_source z 10

* Bias and core, loop broken between X and XS
XBIAS vdd 0 ibias pbias pcas ncas nbias bias
XSOURCE ibias bias_source
XCORE vdd 0 vset we vrst rst_b z x xs pbias pcas ncas nbias core

* Tian probe: series voltage and shunt current injection at X
VINJ xs x dc 0 ac 1
IINJ 0 x dc 0 ac 0

* Comparator input, modelled as one nfet_01v8 gate
XCMP 0 z 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Randles cell with its AC coupling, generator at rest
XCELL we 0 randles iana={iin}

.control
op

* Run the voltage injection
ac dec 20 0.01 1g
let vs_voltage = v(xs)
let ota = v(xcore.g) / (v(vset) - v(xs))
let ota_mag = mag(ota)
meas ac ota_gain_db find vdb(ota) at=0.1
meas ac ota_ugb when ota_mag=1 fall=1
let ota_ugb_mhz = ota_ugb / 1e6
print ota_gain_db ota_ugb_mhz
set voltage_plot = $curplot

* Run the current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 0.01 1g
let vs_voltage = {$voltage_plot}.vs_voltage
let iv_current = -i(vinj)

* Write both runs for the Tian combination in the post script
set wr_singlescale
set wr_vecnames
wrdata loop.dat vs_voltage iv_current
.endc
.end
