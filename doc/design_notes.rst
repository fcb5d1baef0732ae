Design notes
============

Each entry is a failure met while the channel was designed, with its cause and the fix that the
netlists now carry. Figures name the bench and corner of the ``signoff sim`` run that showed them,
on the schematic.

Bias
----

Wrong operating point through a 0 Ohm resistor
   A node was joined to IBIAS through a 0 Ohm resistor. The operating point then put 2 uA in
   the reference and the pin at -0.16 V. The resistor was removed and the node is named IBIAS.
   The cause inside ngspice was not found.

Channel longer than the models
   The kit's MOSFET models stop at 20 um of length, so l=40 gave "could not find a valid
   modelname". Long devices are two 20 um devices in series.

Operating point failed at slow
   nfet_01v8 at w=0.42 l=20 fails the kit's model check at ss (negative pclm), so the slow
   operating point failed. Those devices use w=0.5.

Headroom at the IBIAS pin
   The first reference was two PMOS diodes in series with the pin at the lower drain, so the
   pin sat two source-gate voltages below VDD, 0.17 V at slow (``offset`` bench,
   ``ibias_pin_v``). A cascoded NMOS sink needs about 0.3 V. The pin is now the gate of the
   reference unit (pfet_01v8_lvt w=2 l=5 at 100 nA), whose drain reaches the pin through a
   cascode on PCAS, so the pin sits one source-gate voltage below VDD: 1.27 V at typical,
   0.96 V at slow and 1.61 V at fast. The ``ibias_pin`` row holds it above 0.5 V.

Mirror ratios by width
   The 50 nA branches were w=1 copies of the w=2 reference, and the kit's width bins move such
   ratios across corners. Every ratio is now made of repeated units. The 50 nA that feeds the
   NCAS diode comes from two reference units in series, the PCAS branch sinks through a copy
   of the NCAS diode stack, and the reference and NBIAS copy have two w=2 l=1 cascode units
   each, so that they run at the density of the core's cascodes. The OTA tail now carries
   312 nA at typical (three reference units) and each core cascode 46.5 nA.

Zero-current state of a cascoded reference
   The reference cascode takes its gate from PCAS. If PCAS were made from a branch that is
   itself cascoded on PCAS, the bias could rest with no current. The NCAS branch is therefore
   an uncascoded copy of PBIAS, and PCAS is drawn through a copy of the NCAS stack, so every
   branch follows the pin current. The ``startup`` bench ramps VDD from 0 V in 20 us with
   every bias node starting at 0 V and reaches the operating point at all three corners.

Conveyor core
-------------

Offset near the limit
   The first OTA gave a sigma of 2.05 mV (3 sigma of -7.9 mV, ``offset`` bench, typical, 30
   samples). Its PMOS mirror carried 140 nA with too much gm. The mirror current was cut to
   about 50 nA, the mirror shrunk to w=0.5 l=12 and the input pair grown to 300 um2 per device,
   which gives a sigma of 1.22 mV.

OTA gain of 65 dB
   The folding sink stack had only 0.2 V across it and sat at the edge of saturation. NCAS is
   now raised by a stack of four diodes, which lifts the gain to 79 to 85 dB (``loop`` bench,
   every corner).

Tail current below plan
   The first tail was one w=6 copy of the w=2 reference and gave 2.4 times its current instead
   of 3 times, because the kit bins widths. The tail is now three reference units (see Mirror
   ratios by width).

Leakage read high by gmin
   With the default gmin of 1 pS on every junction the ``leakage`` bench read 1.9 pA at fast.
   That current is the simulator's, not the circuit's. The bench sets gmin to 1e-15 and reads
   0.78 pA.

Comparator
----------

Hysteresis from the SR latch
   Kit NAND cells wired straight to the StrongARM's latch nodes gave 4.9 mV of hysteresis
   (``decision`` bench, typical), because the NAND whose output is about to switch loads its
   node more. Minimum inverters now sit between the latch and a NOR SR latch, so both latch
   nodes see the same load. About -2 mV of hysteresis is left.

Decisions that moved with the time step
   With ngspice's default charge tolerance of 10 fC, sub-millivolt decisions depended on the
   time step, and at reltol=1e-3 the comparator decided wrongly 30 mV from its threshold. Every
   bench now runs with chgtol=1e-15 and reltol=1e-4. On the ``channel`` bench at typical this
   moved the first reset by one clock and left the count at 204.

Supply current at fast
   The comparator first drew 0.23 uA at fast, nearly all of it through the tail while the slow
   CLK edge turned the precharge and tail devices on together. The precharge devices are now
   1 um long, which gives 0.10 uA and still precharges in a few ns at slow.

Trip offset of the StrongARM
   Thirty mismatch samples at typical gave 8.3 mV of trip offset (1 sigma) with a 1 um2 input
   pair. A 5 um2 pair with 0.5 um2 latch devices still read 4.9 mV over the first 12 samples
   of the ``decision`` bench, but part of that was the bench. It read the trip on the probe's
   input node at the instant FIRE switched, where the kickback peaks. It now reads the ramp
   source, as the 1 kOhm and the input gate settle in well under a nanosecond.

   Trial runs of one comparator on such a ramp (30 samples at typical each) gave these sigmas
   of the trip offset. Input pair of w=5 l=1, 3.85 mV. w=10 l=1, 2.81 mV. w=5 l=3 or w=4 l=4,
   2.7 mV with 41 mV of kickback. Larger latch or precharge devices, 2.7 to 2.8 mV. Beyond
   about 10 um2 of pair the remaining offset comes from the latch and more area buys little.
   The pair is w=10 l=1.

Kickback on VCMP
   The 10 um2 pair put 32 mV on a reference fed through 1 kOhm. The kick comes mostly through
   the input gates' Cgs while the tail node falls, and a 1 pF MIM on the reference input only
   cut it to 21 mV, because the 1 kOhm source restores the node faster than the tail falls.
   A slower tail does the job: w=0.5 l=3 in place of w=1 l=0.15 gave 14 mV at typical with the
   same offset. The ``decision`` bench reads 14.2 mV at typical, 9.5 mV at slow and 23.9 mV at
   fast (single runs, ``signoff sim signoff/oripstat.toml decision --corner C --samples 0``).
   The comparator draws 0.32 uA at typical in the ``decision`` bench, against 0.2 uA in the
   plan's budget, which the 4 uA supply row still leaves room for.

   The ``decision`` bench's mismatch run with this comparator (``signoff sim
   signoff/oripstat.toml decision --corner typical``, 30 samples) gave a trip offset of
   2.53 mV (1 sigma, from -4.5 to +8.1 mV), 7.65 mV at 3 sigma about its mean, within the
   10 mV of the ``comparator_offset`` row. The worst hysteresis was 0.31 mV, every sample gave
   exactly one reset clock (1.0001 to 1.0003 clocks from RST_B falling to rising), and the
   count at 100 nA ran from 202 to 206.
   Whatever trip offset remains is a gain error of each channel, which its calibration
   absorbs.

Offset of the first drawn input pair
   The first layout drew each side of the input pair in one diffusion ordered drain_in, A,
   tail, B, drain_ref, B, tail, A, drain_in. It read 11.1 mV of trip offset at typical with no
   mismatch (``comparator`` bench of ``signoff/comparator.toml``), against -1.5 mV on the
   schematic. drain_in had two unshared end diffusions (4.5 um2) against one shared middle
   diffusion of drain_ref (2.25 um2), and a longer track with about 1.6 fF more wiring. Each
   side is now two mirrored diffusions (drain_in, A, tail, B, drain_ref and its mirror image),
   so every drain sits at a diffusion end, and the drain_ref track is lengthened to match. The
   nominal offset is +1.5 mV, and 30 samples on the extracted comparator give 8.79 mV at
   3 sigma (2.47 mV sigma, ``signoff run signoff/comparator.toml``).

Supply and delay of the drawn comparator
   The extracted comparator draws 0.41 uA at typical in its own bench, against 0.26 uA on the
   schematic without wire estimates, and decides in about 15 ns at typical and 22 ns at slow
   against 8 ns. The extraction adds about 6 fF on CLK and the wiring of the latch nodes. Both
   figures stay well inside the supply row and the 250 ns high phase.

Layout without the reset input
   The schematic's SR latch gained RESET on two sky130_fd_sc_hd__nor3_1 gates, and the drawn
   comparator of commit 6b0bd51 still placed two nor2_1 cells. LVS of ``comparator.toml``
   failed with "the port RESET has no label on a drawn shape of the top cell" (``signoff run
   --only lvs`` on that layout). The layout now places two nor3_1 cells from the kit's GDS with
   the set cell mirrored, so set and clear reach their lane by mirrored wiring. The set cell's
   spare input is tied to its VGND rail, and RESET leaves the clear cell's C input on a metal 2
   track labelled at the west edge. The outline did not change (1,390.5 um2).

   The extracted latch nodes did not move (11.36 and 11.49 fF in all). set and clear now
   differ by 0.99 fF against 1.17 fF with the nor2_1 latch. That extraction came from
   ``signoff run --only pex`` on an uncommitted copy of ``comparator.toml`` with the layout of
   commit 6b0bd51 and the schematic of its parent 87075ba. In both, clear has 0.65 fF more to
   VDD and 0.33 fF more to CLK than set.

   ``signoff run signoff/comparator.toml`` on commit 0457bff ended in SIGNOFF PASS with a trip
   offset of 9.40 mV at 3 sigma (30 samples, 2.48 mV sigma about a mean of +1.98 mV), against
   8.79 mV (2.47 mV sigma about a mean of about +1.4 mV) before. The sigma did not move, and
   the mean of 30 samples has a spread of its own of about 0.45 mV. The nominal figures of the
   ``comparator`` bench did not move either (``signoff sim signoff/comparator.toml comparator
   --corner typical --samples 0``).

   .. list-table::
      :header-rows: 1

      * - Figure, typical
        - nor2_1 latch
        - nor3_1 latch
      * - Trip offset, no mismatch
        - +1.5 mV
        - +1.50 mV
      * - Trip offset, 3 sigma of 30 samples
        - 8.79 mV
        - 9.40 mV
      * - Delay from CLK to FIRE
        - about 15 ns
        - 14.4 and 14.7 ns
      * - Supply
        - 0.41 uA
        - 0.41 uA

   The same run gave 0.32 mV of hysteresis and 14.5 mV of kickback, which were not recorded
   for the nor2_1 latch.

   The ``decision`` bench on the extracted comparator (``signoff sim signoff/oripstat.toml
   decision --corner typical``, one run without mismatch) gave 203 counts at 100 nA, a first
   reset of 1.0002 clocks, 13.8 mV of kickback on VCMP, 12.9 ns from CLK to FIRE, 0.32 mV of
   hysteresis and 0.46 uA for the comparator. The earlier figures of that bench (14.2 mV of
   kickback, 0.32 uA, 202 to 206 counts) were taken on the comparator's schematic.

Conversion control
------------------

RST_B released one clock early
   The synchronised run signal first drove the pulse flop's reset pin, and its release fell
   inside that flop's removal window on the same edge. In 3 of 10 mismatch samples
   (``decision`` bench, typical) RST_B was released one clock early. run now gates the flop's D
   input and RESET_N drives its reset pin, so every sample releases on the third falling edge.

Clock current of the flops at fast
   The control draws 0.33 uA at fast against 0.08 uA at typical. Most of it flows through each
   flop's clock inverter while the 5 ns bench edge passes. A clkbuf_1 in front of the flops cut
   fast to 0.21 uA but raised typical to 0.092 uA, and the supply row is judged at typical, so
   the buffer was left out.

Output register loaded on the counter's edge
   The first SystemVerilog control loaded COUNT, OVF and OVR from the counter's next value
   through a clock gate on inverted CLK, on the same falling edge that moves the counter, and
   the gate's latch closed on that edge while its enable was changing. With no clock tree in
   the transistor channel only an inverter and the gate cell stood between the two, so both
   the register and the gate latch raced the counter's own flops. The transfer is now
   registered on the falling edge, and the gate opens the register's clock on the next rising
   edge, when the counter has held the finished interval for half a clock and will hold it
   for another half. VALID is clocked on the same rising edge from the free-running clock, so
   COUNT is settled for the whole VALID pulse. This costs one flop more on every clock.

Whole-channel runs with the synthesised control
   With the synthesised control (100 cells) the ``channel`` bench did not finish within
   signoff's 30 minutes at typical, and the ``supply`` bench took 1,655 s of CPU for its
   160 clocks. A 20 us slice (``scripts/time_slice.py``) took 176 s with Sparse 1.3 and 161 s
   with KLU, about 4 s per clock against 0.24 s with the hand-written control. Three quarters
   of it is device evaluation at about 270 time points per clock. The ``channel`` deck uses
   KLU, and the ``channel`` and ``supply`` benches may run for 60 minutes. The ``channel``
   bench then took 2,402 s at typical and read 207 counts (206 for the first conversion after
   RESET_N). One sample of the ``decision`` bench, which drives the comparator and the control
   alone, did not finish within 30 minutes, so its 30-sample row cannot run in CI with the
   synthesised control as it stands. The same slice with ngspice's default tolerances in place
   of reltol=1e-4 and chgtol=1e-15 took 73 s.

   Slices at typical with one option changed at a time gave 101 s for trtol=30, 101 s for
   chgtol=1e-14, 67 s for reltol=1e-3 and 45 s for reltol=1e-3 with trtol=30. None of them
   serves. At reltol=1e-3 the integrating node Z wandered by 3 mV over a few clocks at 10 nA,
   because it has no restoring force. At trtol=30 the control itself failed: at 500 nA RST_B
   was released one clock after RESET_N instead of two, and COUNT read 138 where the same deck
   at the default trtol read 43. chgtol=1e-14 is the tolerance that moved the comparator's
   decisions by several mV. The whole-channel decks therefore keep the sign-off's tolerances
   and are made shorter instead. The ``channel`` bench reads the first conversion after
   RESET_N (250 clocks) in place of the second, and the ``supply`` bench averages 64 clocks of
   the ramp in place of 128. The ``decision`` bench closes its switch with the control's reset
   path alone (the synchroniser, the pulse register and the buf_2 driver as kit cells), and
   the comparator meets the whole control in the ``channel`` and ``agreement`` benches.

Cost of a clock of the whole channel
   A clock of the whole channel at typical cost 6.41 s of CPU with the 100-cell control, in
   slices run side by side (``make slice``). Device evaluation takes about 75% of it, and the
   control holds 93% of the transistors. A clock needs about 1,460 Newton iterations over about
   375 time points, 100 of them rejected: the control alone needs 952 a clock and the analog
   blocks alone 736 (0.19 s), and their edges fall at different instants. One toggling
   dfrtn_1 needs as many iterations as 19 of them, so the cost follows transistors times
   iterations. The output register is now 17 kit latches (20 transistors against 28 of a
   flip-flop) behind the clock gate, and Yosys maps the logic for area without clock-tree or
   power-gating cells, which takes the control from 1,460 to 1,262 transistors and a clock to
   5.10 s (same slices). The channel bench's count (206), its first RST_B pulse (500.3 ns) and
   Z (within 0.006 mV) did not move. The 3 s a clock that CI's budget aims at is not reached.
   It would take about 700 control transistors, which 37 registers of 20 to 28 transistors
   cannot give.

   Looser tolerances were tried again on the channel and on a lone flip-flop, and none serves.
   Under the trapezoidal method a lone dfrtn_1 toggles on the wrong edge at chgtol=1e-14,
   reltol=2e-4 or trtol=30, and with method=gear at chgtol=1e-13. On the whole channel
   chgtol=1e-14 read 225 counts, reltol=3e-4 released RST_B on a rising edge and read 181, and
   bypass=1 let Z drift by 1.6 mV. trtol=14 left the channel's figures in place for 11% less
   CPU but moved the supply figure by 1.1%, so it is not used. The comparator's trip did not
   move in any of these runs, so the tight charge tolerance serves the flip-flops. Earlier
   runs released RESET_N exactly on a falling CLK edge, where the synchroniser's capture is a
   race that the tolerances decide. Every bench now releases it in the middle of a low phase.
   The supply bench's earlier 19 s a clock was a comment left from a 160-clock deck without
   KLU. It costs the same per clock as the channel, and up to 60% more with eight simulations
   on the machine.

   The ``agreement`` bench times its transistor interval on the analog blocks with the
   control's reset path alone (the synchroniser, the pulse register and the switch driver as
   kit cells, in the bench fixture), because the counter and output latches do not move RST_B.
   It takes about 2.5 minutes in place of the 30 minutes that had made CI fail, and at typical
   it gave the same 205 counts as the model. The ``channel`` bench runs the whole synthesised
   control. A command bench gets only the kit cells that the control's netlist instantiates, so
   the reset path and the comparator deck's FIRE load use cells of that netlist. With the
   first latched netlist, which has no a21boi_0, both failed with "unknown subckt".

   The routed control costs more than the Yosys netlist did. Slices side by side on a quiet
   machine (``make slice``, typical) gave 9.0 s of CPU a clock with the routed netlist of 1,480
   transistors, against 5.1 s with the 1,262 of the Yosys netlist. A clock now takes 493 time
   points (137 of them rejected) and 1,861 Newton iterations, against about 375 and 1,460. The
   extra transistors explain a sixth of it. The rest follows the time points: the clock now
   reaches the registers through a tree of clkbuf_1 at several instants, and the 16 hold
   buffers are delay cells with slow internal edges on every counter bit that toggles.
   Keeping every cell above x2 and then every cell above x1 out of the routed logic took the
   netlist from 2,015 to 1,588 and then 1,480 transistors. The 1,588-transistor netlist was
   sliced beside two other simulations (10.25 s a clock), so that figure and the 9.0 s do not
   compare the netlists alone. The 3 s a clock is not reached and stands in
   ``signoff/pending``.

The flow's netlist was not the simulated one
   The benches ran the 112 cells that Yosys mapped for area (1,262 transistors), while the
   stock flow synthesised the same RTL again and routed 140 cells (2,015 transistors): 11
   clkbuf_16 of clock tree, two of them a latency-balancing delay chain on the root, and 19
   clkdlybuf4s15_1 as hold and output buffers. The flow now routes the netlist that the benches
   simulate, sized for the block. Area mapping, no port buffers, clkbuf_1 as the tree buffer
   and the four cells whose layouts break the kit's rules kept out gave 145 cells and 1,624
   transistors, with a bufinv_16 as the tree's dummy load, a delay chain on the root and a
   clkbuf_16 on RESET_N. Without dummy loads and insertion delay, and with every cell above x2
   kept out, the netlist had 160 cells and 1,588 transistors at the final hold margin of
   0.03 ns. The resizer had upsized 16 gates to x2, and with those kept out as well the
   netlist has 155 cells and 1,480 transistors (``flow/run.sh``), with 7.8 ns of setup slack at
   the slow corner. Hold repair still inserts 16 dlygate4sd3_1 (8 transistors each), because the output latches close on the gated clock, which comes through the clock
   gate and its tree, while the counter that feeds them moves on the plain clock. Before
   repair the worst of those paths had -0.21 ns against a 0.1 ns margin.

Switch driver without supply in the routed netlist
   In the first routed control the kept buf_2 that drives RST_B had its VPWR, VGND, VPB and VNB
   on nets of their own in the flow's CDL, and the whole channel stayed in reset (``supply``
   bench, typical: Z held at 1.3 V, no RST_B edge after the forced decision). The flow's
   global_connect passes over an instance marked dont_touch, and ``flow/keep.tcl`` marks the
   driver before the floorplan so that no step removes or resizes it. ``flow/supply.tcl`` now
   releases the driver after the power grid, connects it and marks it again, and
   ``scripts/cdl_to_control.py`` fails on any cell whose supply pin is not on VDD or VSS.

Hold buffers between the counter and the output latches
   The output latches closed on the gated clock at the same falling edge that moved the
   counter, and hold repair put 16 dlygate4sd3_1 between them (``make control`` on commit
   6b0bd51: 155 cells besides 48 tap cells, 1,480 transistors). The latches now load through a
   clock gate on inverted CLK that transfer enables. They are transparent in the low phase after
   the transfer and close on the next rising edge, 250 ns from either counter edge. The routed
   netlist of commit 774c996 has 144 cells besides 50 tap cells and 1,410 transistors, with no
   hold buffer.

Clock gates marked dont_touch
   ``flow/keep.tcl`` first marked the three clock gates dont_touch, as it does the RST_B driver.
   Clock tree synthesis then stopped with "ODB-0370 Attempt to disconnect term CLK of dont_touch
   instance load_gate" (``make control`` before commit 694f7af). keep.tcl now only checks that
   each gate is in the netlist as a dlclkp_1, and ``tests/test_control_netlist.py`` finds each
   one by name in the routed DEF. Every cell above x1 is kept out of the flow, so no step can
   resize them.

Borrowing latches taken for the critical path
   The counter's paths into the output latches arrive while the latches are open, so they
   borrow time and report a slack of exactly 0 (4.69 ns borrowed of the 249.19 ns allowed, in
   the flow's final report). Timing-driven global placement took these paths for the critical
   ones and put 12 buf_1 on counter bits (``make control`` before commit 694f7af).
   ``flow/config.mk`` now turns timing-driven placement off, and the routed netlist
   keeps 2 buf_1 as before. The flow's worst setup slack is 0 at both corners on these latches,
   and the next path has 8.14 ns (the maximum delay of RESET_N).

Hold buffer on the release of the counter
   The routed control of commit 694f7af kept one dlygate4sd3_1, on run into switch_open. run is
   launched on the ungated falling edge, and switch_open is clocked later, through the counter's
   clock gate and its tree. run rises only on a falling edge at which that gate still holds the
   counter's clock off, and falls only with RESET_N, which clears switch_open itself.
   ``flow/constraint.sdc`` therefore drops the hold check of that path alone (commit 774c996).
   The gate's own enable keeps its hold check, because a late enable there would start the
   counter one clock early.

RESET_N asserted near a rising edge
   A comparator clock cut short by RESET_N could leave the StrongARM with a half decision. The
   comparator's clock gate only follows run while CLK is low and holds it through the high
   phase, so an assertion before its latch closes passes no pulse and one after it passes a
   whole pulse. An assertion inside the latch's own setup and hold window can still shorten
   the pulse, but run has then already raised FIRE_RESET, so whatever that pulse decides is
   held off FIRE, and the comparator precharges again when its clock falls. The ``standby``
   bench checks both sides on transistors, with VCMP at 1.35 V so that every decision fires,
   RESET_N released at 1.125 us and asserted near the rising edge at 4.25 us (commit 2746bf2,
   typical). The times are between the 50% crossings of RESET_N and CLK at the channel's pins.
   The logic bench runs the same case from 2 ns before to 1 ns after the edge.

   .. list-table::
      :header-rows: 1

      * - RESET_N against the CLK edge
        - Last comparator pulse
        - FIRE before
        - FIRE at the end
        - Supply after
      * - 1.0 ns before
        - none at that edge, the one before (250.37 ns)
        - 1.80 V
        - 0.0 V
        - 0.959 uA
      * - 0.3 ns after
        - at that edge, 250.37 ns
        - 1.80 V
        - 0.0 V
        - 0.959 uA

   The runs are ``signoff sim build/oripstat_standby.toml standby --corner typical --at
   release_at=1.125u --at assert_at=4.249u --at vcmp_level=1.35`` and the same with
   ``assert_at=4.2503u``, where ``build/oripstat_standby.toml`` is ``signoff/oripstat.toml``
   without the comparator's layout key. In both, FIRE stays below 0.13 mV from one clock after
   the assertion to the end of the run.

Cost of a clock with the standby control
   The standby control costs more a clock than the control before it, with the same schematic
   comparator in both. ``make slice CONFIG=build/oripstat_standby.toml`` on commit f59de4c gave
   13.11 s of CPU a clock at typical (571 time points, 162 of them rejected, and 2,256 Newton
   iterations a clock). The same slice of commit 6b0bd51 gave 9.52 s (485 time points, 135
   rejected, 1,854 iterations), although the standby netlist has 70 transistors fewer. The
   comparator is now clocked through a clock gate, with an edge of a few hundred ps in place of
   the bench clock's 5 ns, and the counter's and the latches' clocks come through gates of
   their own at other instants. The ``channel`` bench took 52 minutes at typical beside two other
   simulations and the ``supply`` bench 20 minutes, and their time-outs are now 160 and 100
   minutes.

   Two slices side by side on a loaded machine (``scripts/time_slice.py --bench channel
   --corner typical``, commit f5113c0 with the drawn comparator, about eight simulations
   running) gave 12.01 s a clock (589 time points) as committed and 10.78 s (584 time points)
   with the comparator clocked from the bench's CLK instead of COMPARE_CLK. The gated
   comparator clock therefore costs about a tenth, and the rest of the rise comes with the
   control's gated clocks, which add about 100 time points a clock.

   Gating the counter's upper eleven bits behind a clock gate of their own, opened when the
   lower four bits carry or the count restarts, was tried on the control of commit 87075ba
   (not committed). Slices side by side on a loaded machine gave 12.04 s a clock against
   13.37 s, with 498 against 493 time points, and hold repair kept 5 delay cells in place of 16.
   It saves a tenth of a clock and was not carried into the standby control.

Flip-flops never reset in the logic bench
   The first logic bench run of the standby control failed three checks at 0.5 us: the
   comparator clock rose and the counter moved with RESET_N low. The bench held RESET_N low
   from time zero, so the asynchronous resets never saw an edge, run stayed unknown and the
   clock gates passed unknown clocks on. The bench now starts RESET_N unknown and asserts it at
   time zero, as the reset test does.

Loop above the range
--------------------

Margin above 100 nA
   The ``loop`` bench was run above 100 nA on the extracted core with the specification's cell
   (``signoff sim signoff/oripstat.toml loop --at iin=3e-7,1e-6,1e-5``, commit a08f8af). The
   pass device's transconductance grows with its current and carries the crossover up towards
   the OTA's mirror pole near 1 MHz, so the margin falls fast above the range.

   .. list-table::
      :header-rows: 1

      * - Current
        - typical (deg)
        - slow (deg)
        - fast (deg)
        - Crossover (MHz)
      * - 0.3 uA
        - 47.6
        - 45.7
        - 50.7
        - 0.71 to 0.99
      * - 1 uA
        - 23.4
        - 23.6
        - 23.9
        - 1.5 to 2.0
      * - 10 uA
        - -15.1
        - -11.1
        - -20.1
        - 3.8 to 4.6

   Each cell is the worse of VSET 0.4 and 0.6 V. At 10 uA and slow with VSET 0.6 V the OTA's
   gain falls to 57 dB, because the pass gate rises near the top of the OTA's output range.

   The schematic of that core (commit c0f6767) is worse, because without the wiring on G its
   OTA reaches 22 to 30 MHz. ``signoff sim signoff/loopwork.toml loop --corner fast --at
   iin=3e-7,1e-6,1e-5 --at vset=0.4,0.6 -j 3`` gave 27.6, -5.5 and -65.1 degrees, with the
   crossover at 11 MHz for 10 uA. Here and below, ``signoff/loopwork.toml`` is a copy of
   ``signoff/oripstat.toml`` without the core's layout key, which is not committed. The
   entries that follow were run on that copy at the fast corner unless noted, with the
   variant written into ``ip/core.spice`` and not committed. The lead network of the last
   entry is the fix.

Slower OTA alone
   A 7 x 7 um MIM capacitor from G to VSS lowered the OTA's unity-gain frequency to 2.6 MHz.
   The margin at 10 uA rose only to 25.1 degrees, and 10 nA into a 1 nF cell fell to 41.4
   degrees. The OTA's own poles sit near 1 to 3 MHz (43 degrees of excess phase at 1 MHz,
   91 at 3 MHz, read from G over the input at 10 uA). At 10 uA the pass device follows G with
   a gain of 0.53, so a plain integrator slow enough for those poles puts the crossover at
   10 nA below the zero of RD with a 1 nF cell.

Faster OTA at the cost of offset
   Three sink units a side (folding branches of 150 nA, 200 nA more supply) and a mirror of
   w=0.5 l=4 moved the OTA's phase at 1 MHz from -134 to -110 degrees. The offset bench then
   gave a 3 sigma of -9.5 mV at typical (``signoff sim signoff/loopwork.toml offset --corner
   typical --samples 30 -j 3``, against -3.9 mV before), because the mirror, shorter and at
   three times its current, adds more mismatch. The mirror pole cannot rise much without that cost, so the OTA was left as drawn.

Lead network with RD of 10 kOhm
   A series RC from G to VSS (0.65 MOhm and an 11 x 11 um MIM capacitor) held 80 degrees at
   10 uA, but gave 35.6 degrees at 1 nA into the 10 nF cell with Rs = 50 Ohm and 28.1 degrees
   at 10 nA into 1 nF. With a 6 x 6 um capacitor and 1.1 MOhm the low currents recovered to
   42.5 degrees at 10 nA and 1 nF, and 10 uA fell to 47.2 degrees. With RD at 10 kOhm the
   crossover at 10 nA cannot sit above the zero of RD with a 1 nF cell while 10 uA holds.
   RD is now 20 kOhm, which halves that zero and doubles the low-current loop gain.

Operating point lost with the resistor on G
   With the resistor of the lead network joined to G and the capacitor to VSS, the ``loop``
   bench failed at slow, 10 uA and VSET 0.6 V. The operating point needed gmin stepping, and
   the voltage-coefficient expression of the extra-high-resistance poly model overflowed
   (``Error: ... out of range for ^`` in ``xcore.xrc.brbody``) while the node between the
   two devices floated. The capacitor now sits on G and the resistor on VSS, so the resistor
   carries no DC voltage and the node is held at VSS.

Distributed pole of the lead resistor
   An extra-high-resistance poly strip of w=0.69 l=345 (1.1 MOhm) on the VSS side gave 37.5
   degrees at slow and 10 uA. Its own poly-to-substrate capacitance (about 23 fF, which the
   kit's model puts half on each end) shunts the resistor above about 10 MHz and puts a pole
   near the crossover. At w=0.35 the same resistance takes a quarter of the area and
   about 5 fF. w=0.35 l=135 gave 52.3 degrees at slow and 57.1 at fast, l=100
   (0.74 MOhm) 73.1 at slow and 55.4 at fast, and l=200 32.0 at slow with 16 fF on G.

Lead network at G
   The core now carries an 8 x 8 um MIM capacitor (0.13 pF) from G to COMP and 0.74 MOhm of
   extra-high-resistance poly (w=0.35 l=100) from COMP to VSS, and RD is 58 squares of
   high-resistance poly (about 20 kOhm). Below the zero at 1.6 MHz the capacitor sets the OTA's
   integrator, and with it the crossover at low currents. Above it the OTA drives the
   resistor, so the loop gain flattens when the pass device's gm grows and the crossover at
   10 uA stays below the folding and mirror poles. The network draws no current, and the
   analog supply at typical stays 0.709 uA (``offset`` bench, VSET 0.4 and 0.6 V). No port
   was added, and the channel passes 10 uA without a clamp.

   The table gives the margin in degrees on the schematic, each cell the worst of VSET 0.4
   and 0.6 V and of the cells listed (``signoff sim signoff/loopwork.toml loop --corner C
   -j 3`` for each corner C, commit 11544e2).

   .. list-table::
      :header-rows: 1

      * - Current and cell
        - typical
        - slow
        - fast
      * - 1 nA, Ci 10 nF and 1 uF, Rs 50 Ohm to 5 kOhm
        - 73.0
        - 76.0
        - 69.2
      * - 10 nA, Ci 1 nF and 1 uF, Rs 50 Ohm and 5 kOhm
        - 67.9
        - 71.3
        - 62.5
      * - 100 nA, Ci 1 nF to 1 uF, Rs 50 Ohm to 5 kOhm
        - 84.8
        - 87.2
        - 82.5
      * - 0.3 uA, specification's cell
        - 83.9
        - 88.4
        - 80.1
      * - 1 uA, specification's cell
        - 77.7
        - 85.7
        - 69.3
      * - 10 uA, specification's cell
        - 67.4
        - 73.1
        - 55.4

   The extracted core had 16 fF of wiring on G (see OTA bandwidth of the extracted core). The
   same rows with 16 fF added on G of the schematic give 53.0 degrees at worst (fast, 10 uA), 60.1 at 10 nA into
   1 nF and 66.7 at 1 nA. The OTA's gain is 79.2 dB or more at 1 and 100 nA.

   RD's drop adds about 1 mV at 100 nA to the electrode offset. The offset bench with 30
   samples (``signoff sim signoff/loopwork.toml offset --corner C --samples 30 -j 3``) gives a
   3 sigma of -4.87 mV at typical, -5.10 mV at slow and -4.62 mV at fast, worst of VSET 0.4
   and 0.6 V, with a sigma of 0.97 mV at typical. The nominal offset at typical moved from
   -1.00 to -1.95 mV. The ``transfer`` bench gives 0.0006% or less and an offset current of
   1.90 pA or less at every corner (the same as before at fast), and ``leakage`` at fast gives 0.78 pA.

   The drawn comparator of this branch predates its RESET port and cannot be extracted, so the
   benches of the whole channel were run at typical with the comparator's schematic too
   (a further uncommitted copy without the comparator's layout key). ``channel`` gave 205
   counts, a reset pulse of 1.0004 clocks and a reset level of -0.22 mV. ``agreement`` gave
   0.49% with 205 counts, as the previous core, and its fitted recovery moved from 58 ns to
   -102 ns. ``model`` gave 0.17% of linearity and 0.10% of AC reading error. ``noise`` gave
   2.97 uV at 100 nA and 6.87 uV at 1 nA, against 3.68 and 8.17 uV before.

Cells smaller than the rows
   1 nF at 1 nA is a design target without a row. On the schematic it gives 30.5 degrees at
   typical, 33.1 at slow and 27.4 at fast, so the target is not met. The smallest Ci of those
   run that holds 45 degrees at every corner, with Rs = 500 Ohm, is listed below
   (``signoff sim signoff/loopwork.toml loop --corner C --at iin=I --at ci=... --at
   vset=0.4,0.6 -j 3``, commit 11544e2). The fast corner is the worst in each case.

   .. list-table::
      :header-rows: 1

      * - Current
        - Ci values run
        - Smallest Ci holding 45 deg
        - Margin there, fast (deg)
      * - 1 nA
        - 1, 1.5, 2, 3 and 5 nF
        - 3 nF
        - 45.4
      * - 10 nA
        - 0.1, 0.2, 0.3, 0.5 and 1 nF
        - 0.5 nF
        - 48.6
      * - 100 nA
        - 10, 20, 30, 50 and 100 pF
        - 100 pF
        - 56.7

   At 1 nA and 3 nF, Rs = 5 kOhm gives 44.8 degrees at fast, so 5 nF (55.0 degrees) covers
   Rs from 50 Ohm to 5 kOhm there.

Margins of the redrawn core
   The drawn core carries the lead network as two more parts and RD as two units of 20 um in
   series, all in the pocket south of the pass device, so its outline did not change
   (230.5 x 102.2 um). The capacitor hangs under the foot of the G trunk, whose only extra
   wire is a metal 4 drop onto the top plate. The resistor is five folded units of
   extra-high-resistance poly at w=0.35 and l=20 um, whose last unit ties to the VSS strap
   under the block. ``signoff run signoff/core.toml`` passed DRC, LVS and its rows on commit
   683f460. On the extracted core every loop row is met
   (``signoff sim signoff/oripstat.toml loop -j 2``, commit 683f460). Each cell is the worst
   of VSET 0.4 and 0.6 V and of the cells listed, in degrees.

   .. list-table::
      :header-rows: 1

      * - Current and cell
        - typical
        - slow
        - fast
      * - 1 nA, Ci 10 nF and 1 uF, Rs 50 Ohm to 5 kOhm
        - 72.3
        - 75.8
        - 67.7
      * - 10 nA, Ci 1 nF and 1 uF, Rs 50 Ohm and 5 kOhm
        - 65.8
        - 69.6
        - 59.9
      * - 100 nA, Ci 1 nF to 1 uF, Rs 50 Ohm to 5 kOhm
        - 82.0
        - 83.8
        - 80.2
      * - 0.3 uA, specification's cell
        - 78.2
        - 81.4
        - 75.8
      * - 1 uA, specification's cell
        - 69.4
        - 75.8
        - 63.3
      * - 10 uA, specification's cell
        - 61.1
        - 67.7
        - 50.8
      * - 20 uA, specification's cell
        - 59.9
        - 65.8
        - 49.6

   RD and Rs bound the pass current to VSET / (RD + Rs), about 20 uA at VSET 0.4 V and 30 uA
   at 0.6 V, which power-up reaches while Ci charges, so the high-current row runs up to
   20 uA. The 60 degrees aimed at is reached everywhere but at fast from 10 uA up.

   The smallest cells on the extracted core (``signoff sim signoff/oripstat.toml loop -j 2
   --at iin=I --at ci=... --at rs=50,500,5000 --at vset=0.4,0.6``, commit 683f460), worst of
   the three corners, Rs and VSET, are 5 nF at 1 nA (53.3 degrees, and 43.2 at 3 nF),
   0.5 nF at 10 nA (46.0) and 100 pF at 100 nA (52.0). 1 nF at 1 nA gives 26.1 degrees at
   fast, 29.4 at typical and 32.3 at slow, so that design target stays unmet and is listed in
   ``signoff/pending``.

Lead resistor over temperature
   ngspice drops the temperature coefficient of extra-high-resistance poly, so the lead
   resistor was run at 0.8 and 1.2 times its length on the schematic (l=80 and l=120 in one
   piece, not committed, ``signoff sim signoff/loopwork.toml loop --corner C --at iin=1e-5
   --at vset=0.4``). At 10 uA the margin was 51.7 and 57.3 degrees at fast, 75.1 and 63.5 at
   slow, and 10 nA into 1 nF stayed at 62.5 to 71.6 degrees, because the capacitor alone sets
   the low currents' crossover.

Layout of the core
------------------

Latch-up reach of the taps
   Magic's full rules want every diffusion within 15 um of a tap of the other kind (LU.2 and
   LU.3), which the kit's KLayout deck does not check. The input pair's first 15 um fingers
   and the tail beside it had their far diffusion out of reach of the tap above the row. The
   pair is now two rows of 7.5 um fingers (ABBA over BAAB), and each folding sink strip has
   its own substrate tap.

Metal 4 over the capacitor
   Magic counts all metal 4 over a MIM's bottom plate as wiring capacitance. A full metal 4
   sheet on each top plate extracted 79.5 fF a unit, 0.91 pF on Z (4.4% of C), which would
   have pushed the slow count towards its 240 limit. Each top plate is now contacted through
   a 1 um cross of metal 4 (12.8 fF a unit), and the extracted core has 173 fF of wiring on Z
   (``signoff run signoff/core.toml``, capacitance-only extraction).

RD as a fixed-width resistor
   Magic extracts RD as sky130_fd_pr__res_high_po_0p69 l=20, the kit's fixed-width wrapper
   of res_high_po w=0.69. LVS matches it to the schematic's device, and an operating point
   of both at tt gave 9.95 kOhm, so the extracted core keeps the schematic's RD.

OTA bandwidth of the extracted core
   The plan asks for an OTA unity-gain bandwidth of at least 8 MHz, estimated for 60 fF of pass
   gate. The extracted core reads 6.5 to 7.3 MHz at every corner (``loop`` bench, ``signoff run
   signoff/oripstat.toml``), against 11 to 14 MHz on the schematic. The pass gate in weak
   inversion loads G with far less than 60 fF, so the 16 fF of extracted wiring on G sets the
   bandwidth. A trial of the schematic at slow with 16 fF added on G alone moved it from
   18.4 MHz to 7.0 MHz. The 8 MHz stood for the loop's margin at 1 nA, which is 83.8 degrees
   or more on the extracted core. Without any load on G the margin at 100 nA fell to 49 degrees
   at slow, so the wiring on G was kept, and no row holds the bandwidth itself.

Channel macro
-------------

Label points read as vectors
   The first macro failed LVS with FIRE, VSS and Z on one net (``signoff run
   signoff/channel.toml --only drc,lvs``). The script read a label's place as the text's
   displacement, a vector, and a block's placement moves a vector without its offset. The via
   on the comparator's FIRE label and FIRE's metal 4 line were drawn at the label's own
   coordinates, 105 um south of the comparator, across the core. A connectivity trace of the
   GDS with KLayout showed the line. The script now turns each label's place into a point
   before it is placed.

Ground tab merged with the plate
   The via array that ties the core's ground tab to the south strap was drawn over 928 places
   under the capacitor array, and KLayout's DRC found them without metal 3 around (via3.4_a).
   The script took the tab as the wide metal 3 shape that reaches the ground strap, but the tab
   touches the bottom plate, and the merged shape was the whole plate. The tab is now the part
   of metal 3 inside the ground strap's rows.

Charge tolerance of the macro's configuration
   The first run of the ``macro_reset`` bench (``signoff sim signoff/channel.toml macro_reset
   --corner typical``) opened the switch a clock early and gave a reset pulse of 0.003 clocks
   on the macro and on the schematic alike, in 37 s of CPU a run against 150 s for the same
   case in the ``fidelity`` bench. ``channel.toml`` set no ngspice options, so the charge
   tolerance stayed at its default of 10 fC, more than the charge on the comparator's latch
   nodes. The configuration now takes the options of the models configuration (reltol 1e-4,
   chgtol 1e-15), and the pulse lasts 1.0004 clocks.

Clock edges at the start of the reset
   Z's step at the comparator clock's falling edge that starts the reset read 8.2 mV more on
   the macro than on the schematic at typical, because Z climbs 0.5 V through the closing
   switch within the step's reads and the two runs close it a fraction of a nanosecond apart.
   Every other edge differed by 0.024 mV or less. A clock edge whose reads take in an RST_B
   edge is now left out. At a release the release's own step holds that edge's charge, and at
   the start of the reset the switch pulls Z to VRST.

A schematic run on a cell without layout
   The ``macro_reset`` bench first took the routed control's netlist with its SPEF capacitance
   for the schematic run, as the channel's models configuration does. The first ``signoff run
   signoff/channel.toml`` failed all three of its rows with ``control has no layout yet; met on
   the schematic``, because a configuration of kind analog holds every cell of a bench to its
   layout, although the rows' figures came out within their limits (reset 1.0004 to 1.0008
   clocks, wire share 0.024 to 0.043 mV). ``layout/control.py`` now writes the routed control as
   a block of its own, with drawing metal over the flow's pin shapes and the schematic's port
   names, and the configuration extracts it like the other blocks.

A planted plate beside a thin trunk
   The first ``fault_rst_b_over_z.patch`` laid RST_B on a metal 4 plate over the core's Z
   trunk, whose merged outline on metal 3 is 6 um wide. The trunk is a 0.4 um line with a tab at
   its foot, and the plate added 2.1 fF from RST_B to Z (``coupling`` bench on the faulty
   macro), about 0.19 mV at a 1.8 V edge and under the row's 0.45 mV. The patch now runs RST_B
   on metal 5 over the top plate's metal 4 strap, which adds 13.1 fF.

Whole channel
-------------

Second reset missing at slow
   The ``channel`` bench first stopped at 215 us. At slow the kit's high capacitance corner
   puts 11.5% more on Z, the count rises to 228 and the second reset fell past the end of the
   run. The bench now releases RESET_N at 1 us and runs 248 us (496 clocks).

Co-simulated control
--------------------

The ``channel``, ``agreement`` and ``decision`` benches run the control cut at its analog
boundary (``scripts/cut_control.py``, written by ``make control``). The 6 cells with a pin
on FIRE, RST_B, COMPARE_CLK or FIRE_RESET and the clock buffer that CLK drives stay kit
transistor cells, and the other 134 run in Icarus as the kit's Verilog models inside ngspice,
with each corner's delays from an SDF that OpenROAD writes from the routed database, less
d_cosim's output delay on the logic's clock tree. The notes below record what failed on the
way, in the order met: the cut first kept 16 cells as transistors, and a clock of the channel
then cost 2.12 s of CPU at typical against 8.24 s for the whole control (``make slice`` on
the CI clone of 4b84a6a with nothing else running).

SDF that Icarus could not read
   The flow's SDF, as OpenSTA writes it, gave Icarus four kinds of error: interconnect entries
   (it asks for ``-ginterconnect``), timing checks (not supported), escaped instance names such
   as ``switch_open$_DFF_PN0_`` and ``output_latch[1].held_bit`` (not found), and min::max
   triples without a typical value (``Chosen value not defined``). With all four the RST_B edge
   in a bare Icarus run came at the CLK edge itself, with no delay. The cut script now keeps the
   logic cells' IOPATH entries alone, writes the typical value, and gives the instances plain
   names in the SDF and in the logic's Verilog alike. ``make control`` fails on any SDF line in
   the log of a bare run. Wire delays are left out because the transistor side carries no wire
   resistance either.

A keyword as an instance name
   The wrapper first named the logic's instance ``logic``, which is a SystemVerilog keyword, and
   iverilog stopped on it. It is ``routed`` now.

The SDF's path in the model line
   ``sim_args=["...vvp" "+sdf=/path"]`` stopped ngspice with ``Undefined parameter [work]``,
   because its parameter reader took the ``=`` inside the string for an assignment. The
   plusarg is ``+sdf+/path``.

Kit cells of the cut netlist
   signoff includes a per-corner netlist as it is and adds no kit cells for it, so the first
   run stopped on ``unknown subckt ... sky130_fd_sc_hd__nand2_1``. The cut netlist carries the
   kit's own subcircuits of its cell types. A deck that also holds the whole control defines
   them twice, and ngspice keeps the first of two identical definitions with a warning.

The clock's slow edge at a bridge
   With CLK bridged straight into the logic, the ``fidelity`` bench put the cut's RST_B edges
   3.0 ns (typical) and 3.4 ns (slow) after the whole control's, against a limit of 2 ns, and
   at fast the cut lost one low pulse of the clock tree, missed the first COMPARE_CLK pulse and
   decided one clock early (36 mismatches). The bench drives CLK with 5 ns edges, and an
   adc_bridge sees a crossing only at the next time point of ngspice, which can lie 2 to 3 ns
   past it. With the clock's first buffer as transistors the mismatches went, and the RST_B
   edges came 1.1 to 2.0 ns late (2.006 ns at slow).

Output delay of the co-simulation
   d_cosim delays every output of the logic by its ``delay`` parameter, 1 ns by default, on
   top of the SDF's cell delays, and the rest of the lateness at slow is the SDF, whose slow
   Liberty (ss, 1.60 V, -40 C) is slower than the transistors at 0 C and 1.62 V. A shorter
   delay did not hold. At 1 ps and 10 ps the Icarus shim reported tens of time reversals in a
   run, because ngspice stepped back behind the logic's time after a truncated step, at 100 ps
   it still did once in the ``fidelity`` bench at slow, and at 300 ps three times in the 500
   clocks of the ``decision`` bench at slow. The cut now keeps every edge that leaves the
   control towards the analog blocks out of the logic: the registers that drive a boundary
   cell (switch_open, run and done) and the clock path from CLK to every clock pin of the
   transistor part stay transistors as well, 16 cells in all, and the logic's outputs keep
   the 1 ns. The RST_B edges then agree within 0.06, 0.10 and 0.04 ns at typical, slow and fast.
   A clock of the cut channel costs 1.74 s of CPU against 0.71 s with six cells on the
   boundary (``make slice``). Every bench on the cut fails on a message of the shim.

A schematic for the cut at slow and fast
   The first whole CI run with the cut (clean clone of 7fa696e) measured the ``channel`` bench
   at typical only. At slow and fast signoff stopped with ``schematic of control_cut: there is
   no file ip/control_cut.spice``, the library's schematic pattern applied to a cell that has
   only a per-corner netlist. A ``signoff sim`` run at one corner had not shown it. The cell now
   names the typical cut netlist as its schematic, and the runs start at every corner.

Routed netlist in the logic bench
   The self-checking logic bench on the routed netlist first gave 49 failures against 0 on the
   RTL (``signoff sim signoff/oripstat.toml logic``). Forty-eight were the check that nothing
   moves while RESET_N is low: the kit's models clear their flops 1 ns (UNIT_DELAY) after
   RESET_N falls, where the RTL clears in the same instant. The last was a runt case, RESET_N
   10 ps before a CLK edge, which let the comparator's clock gate pass one whole pulse because
   run cleared 1 ns later. Every count, OVF and OVR matched. On the routed netlist the bench
   now takes RESET_N to act 1 ns after it falls, and the RTL keeps its zero-time check.

CI over its 30 minutes with the cut
   The first green CI run with the cut (clean clone of 472e21c) took 31.2 minutes of wall
   time on 8 cores and 117.9 minutes of CPU. The ``decision`` bench, 500 clocks of the cut
   control and 16.3 minutes of CPU at typical, started 11 minutes into the channel's
   configuration, because signoff starts the benches in the order of the rows that read them
   and its row was near the end, and it ran alone for its last 9 minutes. The channel's
   configuration also ran on 6 of the 8 cores, so that the blocks' configurations had two,
   although those end in about four minutes. Its row now leads the project rows and the
   channel's configuration takes every core: the next run (clean clone of 4b84a6a) took 23.0
   minutes and 118.7 minutes of CPU.

CI's CPU at its limit
   The run after that (clean clone of d867b63, which changed only time-outs and documents)
   took 22.6 minutes and 120.3 minutes of CPU, 0.3 over the 120 aimed at: the same work
   varies by about 1.5%. The ``channel`` and ``agreement`` transients ran to the end of 250
   and 253 clocks whatever the count. They now stop once their conversion is read (ngspice's
   ``stop when``, then ``resume`` to 400 ns past VALID's rise or 100 ns past RST_B's
   assertion), 210 clocks at typical and 187 and 186 at fast. At typical and fast the
   counts, reset rows and unknown states came out as before (``signoff sim`` of both benches
   on the built clone of d867b63 with the change applied).
   The CI run of that change (clean clone of 7423be4) gave every figure as before, took 26.1
   minutes, and used 131.3 minutes of CPU. The machine ran slower in that run: the
   ``decision`` bench, whose deck did not change, took 1,143 s of CPU against 980 s on
   472e21c, and the ``supply`` bench 21.7 minutes of wall time against 13.5. The CPU row
   stays in ``signoff/pending`` with these figures. The next run (clean clone of 3e75634,
   time-outs and documents only) took 29.7 minutes and 149.9 minutes of CPU, with the
   ``decision`` bench at 1,329 s. What is left to cut lies in the cost of a
   clock of the cut control, whose transient takes about 950 time points a clock against 580
   for the whole control as transistors.

XSPICE's truncation-error factor
   ngspice lowers trtol from 7 to 1 in any deck that holds an XSPICE device (its log says
   "Reducing trtol to 1 for xspice 'A' devices"), so the cut runs took their time steps
   seven times tighter than the whole control's runs. That was the 950 time points a clock.
   The decks of the cut now set ``xtrtol=7``, ngspice's variable for that factor, and keep
   reltol=1e-4 and chgtol=1e-15. Looser tolerances stay out, because they moved Z and the
   flip-flops (Whole-channel runs with the synthesised control). In 20 us decks run side by
   side, a clock then cost 1.67 s of CPU against 2.80 s, at about 490 time points. The
   ``fidelity`` bench at slow gave the same figures as before (RST_B edges 0.099 ns apart,
   reset 1.00067 clocks), and the ``channel`` bench at typical read 205 counts, 1.0004 clocks
   and -0.06 mV, as in CI.

Registers of the boundary in the logic
   The 16 cells of the cut still took most of a clock's cost, because its edge passes nine of
   them in a row. A cut of the boundary cells and the buffer that CLK drives (7 cells) cost
   0.90 s a clock against 1.67 s (20 us decks side by side, ``xtrtol=7``), but the
   ``fidelity`` bench put the cut's RST_B edges 2.006 ns after the whole control's at slow,
   over the 2 ns limit, and 1.29 and 1.14 ns at typical and fast. d_cosim adds its 1 ns to
   every output of the logic, and the slow Liberty (-40 C) is slower than the transistors at
   0 C. The cut script now takes that 1 ns off the logic's clock tree, root first, as far as
   each cell's shorter arc allows, so no delay turns negative and a rising and a falling edge
   move alike. A first trial also shortened the registers' clock-to-output arcs, and at fast
   COUNT_1 then read 0 where the transistors read 1 after the decision (8 mismatches):
   switch_open changed before the counter's bits and moved ``transfer`` against the load
   gate's latch. Only the clock tree gives up delay now. With it the ``fidelity`` bench gave
   RST_B edges 0.70, 1.00 and 0.73 ns apart (typical, slow, fast) and no mismatch or unknown
   state (``signoff sim`` of the bench at each corner on the built tree).

A decision deck that ran twice
   The ``decision`` deck has no control block of its own, so ``xtrtol`` came in a block with
   ``run``. In batch mode ngspice ran that block and then the deck's ``.tran`` once more, and
   the second run stopped with "This VVP simulation has already run and can not be reused",
   which failed the bench's row. The block now sets the variable alone, and the deck runs once.

CI with the macro bench and the 10 nA conversion
   With the 7-cell cut and ``xtrtol=7``, the first CI run that held the ``macro_reset`` bench
   and the 10 nA conversion (clean clone of 2b23fa1) returned 0 after 28.3 minutes on 8 cores
   and used 95.6 minutes of CPU, both inside CI's aims, where the run of 3e75634 had needed
   29.7 minutes and 149.9 minutes of CPU without them. The 10 nA conversion set the wall time:
   it started about five minutes into the run, shared the cores with the other benches for
   about eleven minutes, and ran alone for its last thirteen (its process's CPU time, read with
   ``ps`` during the run). So that nothing waits in front of it, the ``oripstat``
   configuration of that run already started right after the tests, with the macro's layout
   and configuration beside it, and the ``agreement`` bench started its 10 nA run before its
   block decks.

   The next run (clean clone of e3b263d, the same benches with shorter time-outs) gave every
   figure and verdict as before, but took 30.4 minutes and 125.3 minutes of CPU, over both of
   CI's aims. The benches of the whole control took 40 to 50% more wall time than in the run
   before (``supply`` 1,304 s against 861 s, the planted faults of ``channel.toml`` 751 s
   against 425 s), and the benches of the cut under 10% more. The 10 nA conversion still set
   the wall time, and signoff's planted faults of ``oripstat.toml`` ran for 74 s after it.
   The blocks' and the macro's lanes now run under ``nice``, and the channel's configuration
   takes all but one core, so the conversion keeps a core of its own from its start. The next
   run (clean clone of b7988fc) took 28.0 minutes and 114.7 minutes of CPU with the same
   figures, inside both aims, with the ``agreement`` bench at 1,442 s against 1,619 s. The
   run after it (clean clone of 1977a56; documents, time-outs and the cut script's walk of the
   clock tree changed) gave the same verdicts in 29.6 minutes but used 137.8 minutes of CPU,
   with the planted faults of ``channel.toml`` at 867 s, so the CPU row is back in
   ``signoff/pending``.

A slice timer that lost the transient
   Once the ``channel`` deck ran its transient from ``bench/first_conversion.control`` through
   ``source``, ``make slice`` stopped with "no tran line in the deck's control block". The
   slice timer now puts each sourced script in place of its source line before it cuts the
   transient.

A dry run of make check that ran signoff
   The first recipe that started the macro's lane beside the channel's configuration held
   ``$(MAKE) check-macro &`` and ``signoff run`` on one line. make runs a line that names
   ``$(MAKE)`` even under ``-n``, so ``make -n check`` ran signoff for real and the recipe's
   test failed. The channel's configuration now runs from a target of its own, and both
   lanes start through ``$(MAKE)``.

Real-number model
-----------------

Operating point lost after the AC run
   The first extraction deck read the leakage of Z from the operating point and then ran
   ``ac`` in the same loop. ``ac`` makes a new current plot, so the leakage vector was gone
   and ngspice reported "no such variable", which failed the bench. Each figure is now
   copied into a shell variable before the next analysis runs.

Sweep voltage read as a complex column
   ``wrdata`` writes the scale in front of every vector, and a scale written again under its
   own name looked like the real and imaginary halves of one complex vector to the project's
   reader. The decks now compose the sweep variable first, so that it is the scale and is
   written once.

Model fitted where it was judged
   The extraction took C from the transistor ramp at 100 nA, the point that the ``agreement``
   row judges, so the model's slope there was the transistors' whatever C or the gain. C is
   now the AC capacitance of Z with the channel's 16 fF wire and the comparator's input gate
   (``z_node`` deck). The closing edge of a reset kicks G through the pass device, and the
   loop's recovery draws less charge in proportion to the current, so it moves the ramp's
   start with the current. Resets at 100 nA and 10 nA split the start into the reset level and
   a recovery time (``recovery_s``), which the model applies as a step of gain I recovery_s / C
   when the switch opens. At typical this gave 20.276 pF, 1.3013 V and 12.4 ns, and the model
   and the transistors both counted 205 at 100 nA (``signoff sim signoff/oripstat.toml
   agreement --corner typical``, commit 5b5a4e3 with the drawn comparator). The kick is much
   smaller than the 1.5 counts that the plan estimated for it.

Model one or two counts short at 100 nA
   The first extraction took the capacitance of Z from an AC run with the fixture's one-gate
   comparator load, the reset level from a switch that had been closed since the operating
   point, and the trip level from a ramp fed through 1 kOhm. The model then gave 205, 229 and
   182 counts against 206, 231 and 184 on the transistor channel (typical, slow, fast). Three
   things were missing. The clocked comparator and the channel's 16 fF of wire load Z by more
   than the stand-in gate. The closing edge of the one-clock reset jumps Z by 0.5 V, which
   disturbs the loop through the pass device, so less current is drawn early in the ramp and
   the ramp starts 1 mV higher. With the ramp on 1 kOhm, the kickback moved both comparator
   inputs, and the trip read 1.2 mV high. The ``reset`` deck now pulls Z down to VCMP, closes
   the switch for one clock and times the ramp with the clocked comparator and the wire load
   on Z. The capacitance is the operating point's electrode current over that slope, and the
   comparator deck holds its input on 20 pF of MIM. The model now gives 207, 231 and 184 counts
   at 100 nA, the steady counts of the ``channel`` bench.

Verified range and OVR
----------------------

OVR one count too high
   OVR was first set for counts below 154, estimated from the slow corner's 230 counts at
   100 nA in the ``channel`` bench. ``make range`` (the model from 1 to 150 nA at every corner,
   from the extracted blocks, commit e00c476 with the threshold at 153) gave 153 counts at
   150 nA at slow, so 154 flagged the top of the verified range itself. OVR is now set below
   153. The same run gave a linearity of 0.179% at typical, 0.140% at slow and 0.151% at fast
   from 1 to 150 nA, and 137 and 122 counts at 150 nA at typical and fast, which OVR flags.
   The model bench keeps points that OVR alone flags only when it is told to
   (``--over-range``), so the CI's model row still fails on any flagged conversion.

Crossings run outside CI
------------------------

You run the crossings of the specification's ranges with ``make crossings`` (``JOBS=8`` on
eight cores). It runs ``loop``, ``transfer``, ``leakage``, ``offset`` (no mismatch),
``comparator``, ``startup`` and ``channel`` once at each crossing of ``bench/crossings.toml``,
on the extracted core, bias and comparator with the routed control, and holds them to the
rows of the signed-off configurations. CI does not run it. The last table comes from
``signoff sim -j 2 --out build/crossings-rest bench/crossings.toml loop transfer leakage offset
comparator startup`` on commit f96641a. Every row in it was met at every crossing.

The ``channel`` bench's crossings come from ``signoff sim -j 3 --out build/crossings-channel
bench/crossings.toml channel`` on a clean clone of commit 9f0bc0e, with the drawn core, bias and
comparator and the Yosys-mapped control of that commit. Every crossing met the rows of the
channel's configuration (first table). Two earlier runs of commit f96641a did not finish: the
first was stopped by signoff's default time-out of 30 minutes, the second when the session's
time ran out. The same command on a clean clone of commit 5b01a06, with the routed control
(``-j 6``), met every row as well (second table).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Count at 100 nA
     - First reset (clocks)
     - Z against VRST at its end (mV)
     - VRST peak (mA)
   * - ff, 70 C, 1.62 V
     - 206
     - 1.0008
     - 0.52
     - 0.40
   * - ss, 0 C, 1.98 V
     - 205
     - 1.0004
     - -0.62
     - 0.25
   * - tt, 0 C, 1.8 V
     - 205
     - 1.0006
     - -0.50
     - 0.34
   * - tt, 70 C, 1.8 V
     - 205
     - 1.0006
     - 0.54
     - 0.33
   * - ss, 0 C, 1.62 V, low R and C
     - 182
     - 1.0011
     - 0.40
     - 0.28
   * - ff, 70 C, 1.98 V, high R and C
     - 230
     - 1.0006
     - 0.68
     - 0.38

.. list-table::
   :header-rows: 1

   * - Crossing, routed control
     - Count at 100 nA
     - First reset (clocks)
     - Z against VRST at its end (mV)
     - VRST peak (mA)
   * - ff, 70 C, 1.62 V
     - 206
     - 1.0006
     - 0.44
     - 0.40
   * - ss, 0 C, 1.98 V
     - 205
     - 1.0002
     - -0.83
     - 0.25
   * - tt, 0 C, 1.8 V
     - 205
     - 1.0004
     - -0.73
     - 0.34
   * - tt, 70 C, 1.8 V
     - 205
     - 1.0004
     - 0.49
     - 0.33
   * - ss, 0 C, 1.62 V, low R and C
     - 182
     - 1.0008
     - 0.49
     - 0.28
   * - ff, 70 C, 1.98 V, high R and C
     - 230
     - 1.0004
     - 0.68
     - 0.38

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase margin (deg)
     - OTA gain (dB)
     - Transfer (%)
     - Transfer offset (pA)
     - Leakage (pA)
     - Offset (mV)
     - IBIAS pin (V)
     - Comparator offset (mV)
     - Start-up (mV)
   * - ff, 70 C, 1.62 V
     - 69.7
     - 78.1
     - 0.0003
     - 3.83
     - 1.93
     - -1.07
     - 1.25
     - 1.50
     - 0.03
   * - ss, 0 C, 1.98 V
     - 67.4
     - 80.5
     - 0.0003
     - 2.24
     - 0.00
     - -0.99
     - 1.32
     - 1.50
     - 0.01
   * - tt, 0 C, 1.8 V
     - 67.8
     - 80.1
     - 0.0004
     - 2.60
     - 0.00
     - -1.02
     - 1.23
     - 1.50
     - 0.00
   * - tt, 70 C, 1.8 V
     - 69.5
     - 79.5
     - 0.0005
     - 3.47
     - 0.87
     - -1.04
     - 1.35
     - 1.65
     - 0.03
   * - ss, 0 C, 1.62 V, low R and C
     - 70.8
     - 78.5
     - 0.0003
     - 2.96
     - 0.00
     - -0.89
     - 0.96
     - 1.80
     - 0.04
   * - ff, 70 C, 1.98 V, high R and C
     - 66.7
     - 78.3
     - 0.0001
     - 3.11
     - 0.87
     - -1.18
     - 1.61
     - 1.50
     - 0.08

Each cell of the last table is the worst of the bench's points (1 and 100 nA and VSET 0.4 and
0.6 V for the loop, Z at 0.8 and 1.3 V for transfer and leakage, VSET 0.4 and 0.6 V for the
offset). The comparator offset is the nominal trip of the drawn comparator, without mismatch.
The highest leakage, 1.93 pA at Z = 0.8 V, is at fast process, 70 C and 1.62 V, where the reset
switch has the least reverse gate drive, so the 0.5 um switch needs no stacking.

With the lead network, RD of 20 kOhm, the redrawn comparator and the standby control,
``make crossings JOBS=7`` on commit f98abef (in the working tree, not a clean clone) ran every
bench above and the ``standby`` bench at the six crossings, and every row was met. The worst
figures were 71.8 degrees for ``stability``, 70.1 for ``loop_margin_low_current``, 63.1 for
``loop_margin_cells`` (slow, low R and C, 10 nA into 1 nF) and 55.5 for
``loop_margin_high_current`` (fast, 70 C, 1.62 V, 20 uA), 78.1 dB of OTA gain, 1.93 pA of
leakage, 3.83 pA of transfer offset, -2.36 mV of nominal offset, 182 to 230 counts, the first
reset within 1.0002 to 1.0007 clocks, Z within 1.27 mV of VRST after it, and FIRE at most
0.7 mV in standby. The standby supply read 0.91 to 1.11 uA, with the control's cells from the
kit's schematic netlists and so without their internal capacitance; the drawn macro draws more.
Its row is judged at typical alone and was not held at the crossings.

Power-up
--------

You run the power-up of the electrode with ``make powerup``, outside CI. It runs
``bench/powerup.spice`` on the extracted core and bias at the typical, slow and fast corners
with VSET at 0.4 and 0.6 V (``signoff sim -j 2 --out build/powerup bench/powerup.toml powerup
--at vset=0.4,0.6``). The deck wires the bias and core as the channel does, with X joined to XS.
RST_B is held low as in standby, so Z sits at VRST through the closed switch. WE drives the
Randles cell at rest with 100 nA of analyte current (``iin``).

The operating point is taken with VSET at 0 V, so the loop and the bias start at rest, and an
initial condition holds WE at 0 V, so Ci starts discharged. Without it Ci started at 54 mV at
fast, because the pass device there leaks more than 100 nA with G at the OTA's lowest level.
VSET then steps to its level through 1 kOhm at 100 ns, and the run lasts 3 ms.
``scripts/powerup_settle.py`` reads the deck's ``powerup.dat`` and prints these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``we_start_mv``
     - WE when VSET crosses half its step
   * - ``we_final_v``
     - Mean of WE over the last 10% of the run after the step
   * - ``we_overshoot_mv``
     - Worst excursion of WE past its final value after the step, positive beyond it in the
       step's direction
   * - ``we_settle_us``
     - Time from the step until WE stays within 1 mV of its final value
   * - ``we_ptp_mv``, ``g_ptp_mv``, ``z_ptp_mv``
     - Peak-to-peak over the last 10% of the run
   * - ``we_ring_mv``, ``g_ring_mv``, ``z_ring_mv``
     - Largest peak-to-peak about a fitted line in 2 us windows, from 5 us after the step
   * - ``ring_end_us``
     - Time from the step after which G moves by less than 10 mV in every 2 us window
   * - ``pass_peak_ua``
     - Largest current drawn from VRST, which feeds the pass device through the switch

The table below comes from ``make powerup`` on commit 683f460, with the lead network and RD of
20 kOhm in the drawn core. Over the last 0.3 ms every node moved by less than 3 uV at every
corner (``we_ptp_mv``, ``g_ptp_mv`` and ``z_ptp_mv``), and no 2 us window after the first
few microseconds held more than 13 uV of ringing on WE or 4 uV on G. WE approaches its final
value from below and passes it by at most 1.1 uV. It follows (RD + Rs) Ci of about 0.2 ms,
because RD limits the charging current to VSET / (RD + Rs), and WE ends about 2 mV below
VSET, the drop of 100 nA across RD.

.. list-table::
   :header-rows: 1

   * - Corner, VSET
     - Final WE (V)
     - Overshoot (uV)
     - Settling (us)
     - Ringing on WE, G, Z (uV p-p)
     - Pass peak (uA)
   * - typical, 0.4 V
     - 0.39800
     - 0.2
     - 1,221
     - 6.8, 0.6, 0.3
     - 23.2
   * - typical, 0.6 V
     - 0.59798
     - 0.3
     - 1,305
     - 10.3, 0.8, 0.5
     - 34.2
   * - slow, 0.4 V
     - 0.39775
     - 0.7
     - 1,347
     - 5.7, 0.5, 0.3
     - 20.9
   * - slow, 0.6 V
     - 0.59773
     - 1.1
     - 1,440
     - 8.6, 0.6, 0.4
     - 30.1
   * - fast, 0.4 V
     - 0.39825
     - 0.04
     - 1,088
     - 8.4, 3.5, 0.4
     - 23.5
   * - fast, 0.6 V
     - 0.59823
     - 0.07
     - 1,162
     - 12.7, 3.8, 0.7
     - 33.7

A run took 68 to 76 s of wall time beside one other simulation (commit 683f460), and ``make
powerup`` took 3.7 minutes with ``-j 2``. The bench's time-out is 6 minutes.

Ringing while Ci charges
   The core before the lead network rang during the power-up (``make powerup``, commit
   2fa93c9). While Ci drew tens of uA, G swung by up to 1.6 V, Z by up to 110 mV and WE by up
   to 6 mV peak to peak (fast, VSET 0.6 V), at 1.2 to 3.4 MHz, counted from G's crossings of
   its own mean in 5 us windows. The loop had no phase margin above a few uA (Loop above the
   range), and the ringing stopped 230 to 308 us after the step, when the current had fallen
   to a few uA. With RD at 10 kOhm the pass device peaked at 63 to 103 uA. The lead network
   and RD of 20 kOhm removed the ringing (table above).
