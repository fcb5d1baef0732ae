Capacitor-node leakage with the reset switch open
.option num_threads=1

* Lower gmin to keep its 1 pS per junction out of a picoampere figure
.option gmin=1e-15
.include $ROOT/bench/fixture.spice

* Supply, levels, bias and comparator load
XSURROUNDINGS vdd vset vrst rst_b z pbias pcas ncas nbias ibias core_surroundings

* Hold Z, and measure the current into it
VZ z_source 0 {vz}
RZ z_source z 10

* Core, X joined to XS
XCORE vdd 0 vset we vrst rst_b z x x pbias pcas ncas nbias core

* Randles cell with no analyte current and Rct taken out
* Current through Rct is electrode current, so it is left out of the leakage.
XCELL we 0 randles iana=0 rct=1e15

.control
op
let leak_pa = 1e12 * abs(i(vz))
print leak_pa
.endc
.end
