* Conveyor core MOSFETs, trial cut without the MIM units, RD and wire loads

.subckt ota_core VDD VSS VSET VRST RST_B Z X XS PBIAS PCAS NCAS NBIAS
XMT1 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1A FL VSET TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM1B FL VSET TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM2A FR XS TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM2B FR XS TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMS1A FL NBIAS SL1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1B SL1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1C FL NBIAS SL2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1D SL2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2A FR NBIAS SR1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2B SR1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2C FR NBIAS SR2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2D SR2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1 DL NCAS FL VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 G NCAS FR VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC1 DL PCAS CL VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC2 G PCAS CR VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 CL DL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2 CR DL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN Z G X VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR Z RST_B VRST VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ota_core
