* Conveyor bias

.subckt bias VDD VSS IBIAS PBIAS PCAS NCAS NBIAS

* Reference unit, low-voltage cascode
* The pin is the reference gate, one source-gate voltage below VDD, so a cascoded sink can draw
* it. Two cascode units carry the 100 nA at the current density of the core's PMOS cascodes.
XMR reference_drain IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRCA IBIAS PCAS reference_drain VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRCB IBIAS PCAS reference_drain VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Join PBIAS to the pin
* No current flows in it. It only keeps PBIAS a port of its own.
XRPBIAS IBIAS PBIAS VSS sky130_fd_pr__res_high_po w=0.69 l=5

* NBIAS branch, 100 nA
* The copy is cascoded as the reference, so it sees the reference's drain voltage.
XMB nbias_drain PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBCA NBIAS PCAS nbias_drain VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBCB NBIAS PCAS nbias_drain VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NBIAS diode, one sink unit under two cascode units
XMNCA NBIAS NCAS nbias_source VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNCB NBIAS NCAS nbias_source VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA nbias_source NBIAS nbias_middle VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB nbias_middle NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NCAS branch, 50 nA from two units in series
* This copy has no cascode on purpose. It takes its current from PBIAS alone, so PCAS and NCAS
* come up from the pin current and no loop through a cascode can rest at zero current.
XMCA ncas_middle PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCB NCAS PBIAS ncas_middle VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NCAS diode stack
* Four 20 um devices in series lift NCAS so that the core sinks keep 0.3 V across them. The kit
* rejects nfet_01v8 at w=0.42 l=20 at the slow corner (negative pclm), so w=0.5.
XMDA NCAS NCAS ncas_first VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDB ncas_first NCAS ncas_second VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDC ncas_second NCAS ncas_third VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDD ncas_third NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PCAS branch, 50 nA through a copy of the NCAS stack
* The diode runs in strong inversion so that PCAS leaves about 0.3 V across the core mirror.
XMP PCAS PCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSA PCAS NCAS pcas_first VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB pcas_first NCAS pcas_second VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSC pcas_second NCAS pcas_third VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSD pcas_third NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bias
