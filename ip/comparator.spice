* StrongARM comparator

.subckt comparator VDD VSS CLK VIN VREF RESET FIRE

* switch the tail with CLK
* Long and narrow, so the tail node falls over tens of ns. Its fall drives the kickback through
* the input gates, and a sharp one put 32 mV on a 1 kOhm reference. Evaluation still has the
* whole 250 ns high phase.
XTAIL tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* compare VIN with VREF
* Each side is two halves of w=5, drawn ABBA in one diffusion, and every half is an instance
* of its own so that it draws its own mismatch. lvt keeps the overdrive at 0.8 V on the ss
* corner. 10 um2 of gate a side gives a trip offset of 2.6 mV (1 sigma), and more area buys
* little because the latch devices then set the rest.
XINPUTA drain_in VIN tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XINPUTB drain_in VIN tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XREFERENCEA drain_ref VREF tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XREFERENCEB drain_ref VREF tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* regenerate
* Each latch device has 0.5 um2 of gate, because at minimum size their mismatch alone gave
* about 4 mV of trip offset (1 sigma) whatever the input pair's area.
XNLATCHIN latch_in latch_ref drain_in VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNLATCHREF latch_ref latch_in drain_ref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPLATCHIN latch_in latch_ref VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPLATCHREF latch_ref latch_in VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge while CLK is low
* The 1 um length limits the current through the tail while the 5 ns CLK edge passes both
* thresholds. It halves the supply current at the fast corner and still precharges within a
* few ns at the slow one. The drain nodes are precharged too, so that no charge from the
* previous decision is left on them.
XPRECHARGEIN latch_in CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPRECHARGEREF latch_ref CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPRECHARGEDRAININ drain_in CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPRECHARGEDRAINREF drain_ref CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* buffer the latch nodes
* The inverters give both latch nodes the same load whatever FIRE holds. A NAND latch on the
* latch nodes loads them unequally and gave 5 mV of hysteresis. Minimum devices put the
* threshold below VDD/2, so the dip of the winning side does not reach it.
XSETN set latch_ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSETP set latch_ref VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCLEARN clear latch_in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCLEARP clear latch_in VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold the decision through the low phase
* set rises when VIN < VREF and clear when VIN > VREF. Both are low during precharge.
* RESET forces FIRE low while the clock is stopped, because a latch that is never clocked can
* hold a middle level. Both gates are NOR3, so set and clear still see the same load.
XSET set FIRE VSS VSS VSS VDD VDD fire_b sky130_fd_sc_hd__nor3_1
XCLEAR clear fire_b RESET VSS VSS VDD VDD FIRE sky130_fd_sc_hd__nor3_1

.ends comparator
