* Electrode resistor and its substrate tap, trial cell

.subckt passive_rd X WE VSS
XRD X WE VSS sky130_fd_pr__res_high_po w=0.69 l=20
.ends passive_rd
