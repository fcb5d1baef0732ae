Bias start-up from a supply ramp
.option num_threads=1
.include $ROOT/bench/fixture.spice
VVDD vdd_source 0 pwl(0 0 20u {vdd})
RVDD vdd_source vdd 10
XBIAS vdd 0 ibias pbias pcas ncas nbias bias
XSOURCE ibias bias_source
.ic v(pcas)=0 v(ncas)=0 v(nbias)=0 v(ibias)=0 v(pbias)=0
.control
tran 10n 60u uic
meas tran pin_v find v(ibias) at=59u
meas tran pcas_v find v(pcas) at=59u
meas tran ncas_v find v(ncas) at=59u
meas tran nbias_v find v(nbias) at=59u
.endc
.end
