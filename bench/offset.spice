Conveyor electrode offset at 100 nA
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

* Bias and core, X joined to XS
XBIAS vdd 0 ibias pbias pcas ncas nbias bias
XSOURCE ibias bias_source
XCORE vdd 0 vset we vrst rst_b z x x pbias pcas ncas nbias core

* Comparator input, modelled as one nfet_01v8 gate
XCMP 0 z 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Randles cell at 100 nA
XCELL we 0 randles iana=100n

.control
op
let error_mv = 1000 * (v(we) - v(vset_source))
let analog_supply_ua = -1e6 * i(vvdd)
let ibias_pin_v = v(ibias)
print error_mv analog_supply_ua ibias_pin_v
.endc
.end
