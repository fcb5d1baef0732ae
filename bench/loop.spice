Conveyor loop gain by Tian's method
.option num_threads=1

* Specification's cell by default
* signoff writes the parameters of a row after the deck, so a row that sets ci or rs overrides these.
.param ci=10n rs=500

.include $ROOT/bench/fixture.spice

* Supply, levels, bias and comparator load
XSURROUNDINGS vdd vset vrst rst_b z pbias pcas ncas nbias ibias core_surroundings vset_level={vset}

* Hold Z mid-ramp
VZ z_source 0 1.05
RZ z_source z 10

* Core, loop broken between X and XS
XCORE vdd 0 vset we vrst rst_b z x xs pbias pcas ncas nbias core

* Tian probe: series voltage and shunt current injection at X
VINJ xs x dc 0 ac 1
IINJ 0 x dc 0 ac 0

* Randles cell with its AC coupling, generator at rest
XCELL we 0 randles iana={iin} ci={ci} rs={rs}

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
