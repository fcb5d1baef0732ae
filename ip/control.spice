* Reset control

.subckt control VDD VSS CLK RESET_N FIRE RST_B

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
* run gates D rather than the reset pin of this flop. Through the reset pin, run was released
* inside the removal window of the same edge, and with mismatch RST_B rose one clock early.
XNEXT FIRE rst_b_q run VSS VSS VDD VDD rst_b_d sky130_fd_sc_hd__a21boi_0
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
Cwirerstbq rst_b_q VSS 2f
Cwirerstb RST_B VSS 10f

.ends control
