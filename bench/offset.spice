Conveyor electrode offset at 100 nA
.option num_threads=1
.include $ROOT/bench/fixture.spice

* Supply, levels, bias and comparator load
XSURROUNDINGS vdd vset vrst rst_b z pbias pcas ncas nbias ibias core_surroundings vset_level={vset}

* Hold Z mid-ramp
VZ z_source 0 1.05
RZ z_source z 10

* Core, X joined to XS
XCORE vdd 0 vset we vrst rst_b z x x pbias pcas ncas nbias core

* Randles cell at 100 nA
XCELL we 0 randles iana=100n

.control
op
let error_mv = 1000 * (v(we) - v(xsurroundings.vset_source))
let analog_supply_ua = -1e6 * i(v.xsurroundings.vvdd)
let ibias_pin_v = v(ibias)
print error_mv analog_supply_ua ibias_pin_v
.endc
.end
