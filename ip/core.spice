* Conveyor core

.subckt core VDD VSS VSET WE VRST RST_B Z X XS PBIAS PCAS NCAS NBIAS

* OTA tail, three reference widths
* The kit's width bins give 2.4 times the reference, about 120 nA in each input device.
XMT TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Input pair
* Wide and 300 um2 each: weak inversion for gm per current, and area for the offset.
XM1 FL VSET TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=60 l=5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM2 FR XS TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=60 l=5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* Folding sinks, about 170 nA each
* Two 20 um devices in series keep the sinks in strong inversion, so their mismatch adds little offset.
XMS1A FL NBIAS SL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMS1B SL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMS2A FR NBIAS SR VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMS2B SR NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.44 as=0.44 pd=3.58 ps=3.58

* NMOS cascodes, about 50 nA
XMC1 DL NCAS FL VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 G NCAS FR VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS cascodes, weak inversion for headroom
XMPC1 DL PCAS CL VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC2 G PCAS CR VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Mirror load
* Standard-threshold PMOS, which matches better than lvt. Its small area keeps the mirror pole near 1 MHz.
XMP1 CL DL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2 CR DL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Pass device, weak inversion up to 100 nA
* Short and narrow to keep the gate load small for the OTA bandwidth.
XMN Z G X VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Electrode resistor RD, 29 squares of high-resistance poly
XRD X WE VSS sky130_fd_pr__res_high_po w=0.69 l=20

* Reset switch, body at VDD
* Sized for about 1 kOhm at the slow corner, well inside 2.5 kOhm, with little drain area on Z.
XMR Z RST_B VRST VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Integrating capacitor, 11 units of 30 x 30 um
XC1 Z VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 Z VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 Z VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 Z VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 Z VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 Z VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC7 Z VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC8 Z VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC9 Z VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC10 Z VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC11 Z VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Wire loads, estimated at 0.2 fF/um of route
CWG G VSS 4f
CWX X VSS 6f
CWXS XS VSS 4f
CWZ Z VSS 40f
CWFL FL VSS 6f
CWFR FR VSS 6f
CWDL DL VSS 4f
CWT TAIL VSS 6f

.ends core
