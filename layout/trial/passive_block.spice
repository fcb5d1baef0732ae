* Integrating capacitor array and electrode resistor, trial cell

.subckt passive_block Z X WE VSS
XRD X WE VSS sky130_fd_pr__res_high_po w=0.69 l=20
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
.ends passive_block
