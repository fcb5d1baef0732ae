* Bench fixture

* Randles cell with AC probe
* The analyte current flows from WE to SOL, so it leaves the chip at WE (anodic).
.subckt randles WE CE iana=100n rct=100G vprobe=0 fprobe=10
ci we sol 10n
rct we sol {rct}
iana we sol {iana}
rs sol ce 500
cac sol gen 100n
rgen gen src 50
vgen src ce dc 0 ac 0 sin(0 {vprobe} {fprobe})
.ends randles

* Bias current drawn out of the IBIAS pin
.subckt bias_source IBIAS ibias=100n
ib ibias 0 {ibias}
rshunt ibias 0 1G
.ends bias_source
