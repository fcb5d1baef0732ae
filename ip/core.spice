* Conveyor core

.subckt core VDD VSS VSET WE VRST RST_B Z X XS PBIAS PCAS NCAS NBIAS

* OTA tail, three reference units
* Each unit copies the bias reference at its own size, so the tail carries 300 nA whatever the
* width bins do, 150 nA in each input device for the bandwidth into the pass gate.
XMT1 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pair, two halves a side for the common-centroid row
* Wide and 300 um2 a side: weak inversion for gm per current, and area for the offset. Each half
* is its own instance, so it draws its own mismatch as the drawn halves do.
XM1A FL VSET TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM1B FL VSET TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM2A FR XS TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM2B FR XS TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* Folding sinks, two reference units a side, 200 nA each
* A unit is two 20 um devices in series, as the NBIAS reference, which keeps the sinks in strong
* inversion so that their mismatch adds little offset.
XMS1A FL NBIAS SL1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1B SL1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1C FL NBIAS SL2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1D SL2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2A FR NBIAS SR1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2B SR1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2C FR NBIAS SR2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2D SR2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS cascodes, 50 nA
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

* Electrode resistor RD, two units of 29 squares of high-resistance poly, about 20 kOhm
* 20 kOhm rather than 10 kOhm puts the crossover at 10 nA above the zero of RD with a 1 nF cell.
* Its drop, 2 mV at 100 nA, is part of the electrode offset. Two units in series fit the pocket
* south of the pass device.
XRD1 X RD_JOINT VSS sky130_fd_pr__res_high_po w=0.69 l=20
XRD2 RD_JOINT WE VSS sky130_fd_pr__res_high_po w=0.69 l=20

* Lead network at G, about 0.13 pF and 0.74 MOhm
* The capacitor sets the loop's crossover at low currents. Above the zero near 1.6 MHz the OTA
* drives the resistor instead, so the loop gain stays flat when the pass device's gm grows and
* the crossover at 10 uA stays below the folding and mirror poles. Extra-high-resistance poly at
* w=0.35 keeps the resistor's own capacitance near 3 fF, because a wider or lower-ohmic strip
* shunts it with a pole near the crossover. The resistor is on the VSS side, so it carries no
* DC voltage. It is five folded units of 20 um. 20% either way keeps the margin at 10 uA above
* 51 deg at every corner.
XCC G COMP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRC1 COMP RC_1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20
XRC2 RC_1 RC_2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20
XRC3 RC_2 RC_3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20
XRC4 RC_3 RC_4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20
XRC5 RC_4 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20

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

.ends core
