* One MIM unit, trial cell

.subckt passive_mim Z VSS
XC1 Z VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends passive_mim
