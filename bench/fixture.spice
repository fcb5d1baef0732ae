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

* Reset path of the control alone
* The routed control costs seconds of CPU a clock in a transient. These kit cells form
* the same path from FIRE to RST_B: a two-flop synchroniser, the one-clock pulse register on
* CLK falling and a buf_2 driver. Benches that time the reset alone use it, and the channel
* bench runs the comparator with the whole control.
.subckt reset_path VDD VSS CLK RESET_N FIRE RST_B

* tie the synchroniser input high
XTIE VSS VSS VDD VDD high low sky130_fd_sc_hd__conb_1

* synchronise the release of RESET_N
* Both stages clear at once on RESET_N, so the assertion stays asynchronous.
XSYNCFIRST CLK high RESET_N VSS VSS VDD VDD sync sky130_fd_sc_hd__dfrtn_1
XSYNCSECOND CLK sync RESET_N VSS VSS VDD VDD run sky130_fd_sc_hd__dfrtn_1

* form the one-clock reset pulse
* The flop stores RST_B itself, so RESET_N clears it and closes the switch at once. Its next
* state is run AND NOT (FIRE AND RST_B): a high FIRE pulls RST_B low for one clock, and the
* low RST_B forces the release on the following falling edge even when FIRE is still high.
* The gates are cells that the routed control uses too, because a command bench gets the kit
* cells of the control's netlist only. run gates D rather than the reset pin of this flop.
* Through the reset pin, run was released inside the removal window of the same edge, and with
* mismatch RST_B rose one clock early.
XNAND FIRE rst_b_q VSS VSS VDD VDD decided_b sky130_fd_sc_hd__nand2_1
XNEXT decided_b run VSS VSS VDD VDD rst_b_d_b sky130_fd_sc_hd__nand2_1
XNEXTINV rst_b_d_b VSS VSS VDD VDD rst_b_d sky130_fd_sc_hd__inv_1
XPULSE CLK rst_b_d RESET_N VSS VSS VDD VDD rst_b_q sky130_fd_sc_hd__dfrtn_1

* drive the switch gate
* buf_2 drives the 10 to 20 um reset switch gate (30 to 60 fF) and its route in under 1 ns at ss.
XDRIVE rst_b_q VSS VSS VDD VDD RST_B sky130_fd_sc_hd__buf_2

* wire loads (estimates, 0.2 fF/um)
Cwireclk CLK VSS 8f
Cwirefire FIRE VSS 2f
Cwirereset RESET_N VSS 4f
Cwiresync sync VSS 1f
Cwirerun run VSS 2f
Cwirerstbd rst_b_d VSS 1f
Cwirerstbdb rst_b_d_b VSS 1f
Cwirerstbq rst_b_q VSS 2f
Cwirerstb RST_B VSS 10f

.ends reset_path
