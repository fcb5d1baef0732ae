* Trial cell of one device of each kind

.subckt ota_devices VDD VSS D1 G1 S1 D2 G2 S2 D3 G3 S3 D4 G4 S4
XN1 D1 G1 S1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 D2 G2 S2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1 D3 G3 S3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2 D4 G4 S4 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ota_devices
