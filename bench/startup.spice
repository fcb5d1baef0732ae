Bias start-up from a supply ramp into a cascoded sink
.option num_threads=1
.include $ROOT/bench/fixture.spice

* Supply, full level for the operating point, ramp from zero for the transient
VVDD vdd_source 0 dc {vdd} pwl(0 0 20u {vdd})
RVDD vdd_source vdd 10

XBIAS vdd 0 ibias pbias pcas ncas nbias bias

* Ideal 100 nA for the operating point only
* It sets the levels that the bias must reach, and it is zero in the transient, where the
* cascoded sink alone draws the pin.
IIDEAL ibias 0 dc 100n pwl(0 0 1 0)

* Cascoded NMOS sink of 100 nA, as an array's bias generator draws it
* The stacked diodes put the sink's lower drain at one gate-source voltage, as the lower diode's.
* Devices of w=2 l=2 leave the sink about 0.25 V of compliance at 100 nA.
* Its reference is off in the operating point and on from the start of the transient.
IREF vdd sink_upper dc 0 pwl(0 100n 1 100n)
XMDU sink_upper sink_upper sink_lower 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDL sink_lower sink_lower 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VSINK ibias sink_drain 0
XMKU sink_drain sink_upper sink_middle 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKL sink_middle sink_lower 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gate loads of the core, devices of its sizes
* PBIAS: tail units, PCAS and NCAS: cascodes, NBIAS: folding sinks
XLPB pbias vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPC pcas vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNC 0 ncas 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNB 0 nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Every bias node from zero
.ic v(vdd)=0 v(ibias)=0 v(pbias)=0 v(pcas)=0 v(ncas)=0 v(nbias)=0 v(sink_upper)=0 v(sink_lower)=0

.save v(ibias) v(pbias) v(pcas) v(ncas) v(nbias) i(vsink)

.control
op
let target = vector(5)
let target[0] = v(ibias)
let target[1] = v(pbias)
let target[2] = v(pcas)
let target[3] = v(ncas)
let target[4] = v(nbias)

* Ramp the supply, then hold it for 80 us
tran 20n 100u uic
meas tran pin_v find v(ibias) at=100u
meas tran pbias_v find v(pbias) at=100u
meas tran pcas_v find v(pcas) at=100u
meas tran ncas_v find v(ncas) at=100u
meas tran nbias_v find v(nbias) at=100u
meas tran sink_current find i(vsink) at=100u
let sink_na = 1e9 * sink_current

* Compare the levels reached with the operating point
let reached = vector(5)
let reached[0] = pin_v
let reached[1] = pbias_v
let reached[2] = pcas_v
let reached[3] = ncas_v
let reached[4] = nbias_v
let settle_mv = 1000 * vecmax(abs(reached - op1.target))
print pin_v pbias_v pcas_v ncas_v nbias_v sink_na settle_mv
.endc
.end
