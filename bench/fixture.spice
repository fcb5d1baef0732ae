* Bench fixture

* Randles cell with AC probe
* The analyte current flows from WE to SOL, so it leaves the chip at WE (anodic).
.subckt randles WE CE iana=100n rct=100G vprobe=0 fprobe=10 ci=10n rs=500
ci we sol {ci}
rct we sol {rct}
iana we sol {iana}
rs sol ce {rs}
cac sol gen 100n
rgen gen src 50
vgen src ce dc 0 ac 0 sin(0 {vprobe} {fprobe})
.ends randles

* Bias current drawn out of the IBIAS pin
.subckt bias_source IBIAS ibias=100n
ib ibias 0 {ibias}
rshunt ibias 0 1G
.ends bias_source

* Core surroundings: supply, levels, open reset switch, bias and comparator load
* The comparator input is modelled as one gate of the comparator's input device size.
.subckt core_surroundings VDD VSET VRST RST_B Z PBIAS PCAS NCAS NBIAS IBIAS vset_level=0.5
VVDD vdd_source 0 {vdd}
RVDD vdd_source VDD 10
VVSET vset_source 0 {vset_level}
RVSET vset_source VSET 1k
VVRST vrst_source 0 1.3
RVRST vrst_source VRST 10
VRSTB rst_b_source 0 {vdd}
RRSTB rst_b_source RST_B 50
XBIAS VDD 0 IBIAS PBIAS PCAS NCAS NBIAS bias
XSOURCE IBIAS bias_source
XCMP 0 Z 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends core_surroundings
