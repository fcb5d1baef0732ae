* Conveyor bias

.subckt bias VDD VSS IBIAS PBIAS PCAS NCAS NBIAS

* Reference stack, two diodes in series
* The IBIAS pin sits near 0.17 V at the slow corner, which is all the headroom the bench source gets.
* The lower diode sets the cascode gate (the IBIAS pin) so that every PMOS copy below sees the reference's own drain voltage.
XMR1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 IBIAS IBIAS PBIAS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NBIAS branch, 100 nA into a cascoded NMOS diode stack
* The diode stack is two thirds of a core sink, and its cascode has the core cascode's current density.
XMB1 PB1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1C NBIAS IBIAS PB1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1C NBIAS NCAS NB1 VSS sky130_fd_pr__nfet_01v8 w=2.67 l=1 ad=0.77 as=0.77 pd=5.92 ps=5.92
XMN1A NB1 NBIAS NB2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1B NB2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NCAS branch, 50 nA into a long NMOS diode
* Four 20 um devices in series lift NCAS so that the core sinks keep 0.3 V across them. The kit rejects nfet_01v8 at w=0.42 l=20 at the slow corner (negative pclm), so w=0.5.
XMB2 PB2 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2C NCAS IBIAS PB2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2A NCAS NCAS NC1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2B NC1 NCAS NC2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2C NC2 NCAS NC3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2D NC3 NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PCAS branch, 50 nA out of a long PMOS diode
* The diode runs in strong inversion so that PCAS leaves about 0.3 V across the core mirror.
XMP3 PCAS PCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN3C PCAS NCAS NB3 VSS sky130_fd_pr__nfet_01v8 w=1.33 l=1 ad=0.39 as=0.39 pd=3.24 ps=3.24
XMN3A NB3 NBIAS NB4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN3B NB4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Wire loads, estimated at 0.2 fF/um of route
CWPB PBIAS VSS 10f
CWPC PCAS VSS 10f
CWNC NCAS VSS 10f
CWNB NBIAS VSS 10f

.ends bias
