* Channel with its control cut at the analog boundary

* The blocks are wired as in the channel, and the control's logic runs in Icarus.
.subckt channel_cut VDD VSS WE VSET VRST VCMP IBIAS CLK RESET_N FIRE
+ COUNT_0 COUNT_1 COUNT_2 COUNT_3 COUNT_4 COUNT_5 COUNT_6 COUNT_7 COUNT_8 COUNT_9 COUNT_10 COUNT_11 COUNT_12 COUNT_13 COUNT_14 OVF OVR VALID

xbias VDD VSS IBIAS pbias pcas ncas nbias bias
xcore VDD VSS VSET WE VRST rst_b z x x pbias pcas ncas nbias core
xcomparator VDD VSS compare_clk z VCMP fire_reset FIRE comparator
xcontrol VDD VSS CLK RESET_N FIRE rst_b compare_clk fire_reset
+ COUNT_0 COUNT_1 COUNT_2 COUNT_3 COUNT_4 COUNT_5 COUNT_6 COUNT_7 COUNT_8 COUNT_9 COUNT_10 COUNT_11 COUNT_12 COUNT_13 COUNT_14 OVF OVR VALID control_cut

.ends channel_cut
