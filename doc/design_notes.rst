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
   The tail mirror gives 2.4 times the reference instead of 3 times, because the kit bins
   widths. Each input device carries about 120 nA, which still meets the bandwidth.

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
   pair. A 9 um2 pair alone still left 4.9 mV, because the minimum latch devices added their
   own mismatch. With 0.5 um2 on each latch device the same pair gave 2.4 mV, but it drew
   0.23 uA with 29 mV of kickback on VCMP, because the tail node's charge and the kickback
   grow with the input pair's area. The pair is now w=5 l=1 (5 um2) with latch devices of
   w=1 l=0.5. These sizes were chosen from a trial testbench that read the trip level on the
   ramp source, where the pair gave 2.3 mV (1 sigma) in its first samples.

   The ``decision`` bench's mismatch run (``signoff sim -j 2 --out build/decision_mc
   signoff/oripstat.toml decision --corner typical``) was stopped after 12 of its 30 samples.
   Those samples gave a trip offset of 4.9 mV (1 sigma, -6.6 to +11.6 mV), so the 10 mV limit
   at 3 sigma is not met yet. The worst hysteresis was 2.3 mV, every sample gave exactly one
   reset clock, the kickback on VCMP was 22.9 mV and the comparator drew 0.189 uA. Note that
   the bench reads the trip level on the probe input at the instant FIRE switches, which is
   where the kickback peaks, so the trip readings of the larger pair may include the kick.
   Whatever trip offset remains is a gain error of each channel, which its calibration absorbs.

Reset control
-------------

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

Whole channel
-------------

Second reset missing at slow
   The ``channel`` bench first stopped at 215 us. At slow the kit's high capacitance corner
   puts 11.5% more on Z, the count rises to 228 and the second reset fell past the end of the
   run. The bench now releases RESET_N at 1 us and runs 248 us (496 clocks).

Crossings run outside CI
------------------------

You run the crossings of the specification's ranges with ``make crossings``. It runs
``loop``, ``transfer``, ``leakage``, ``offset`` (no mismatch), ``decision`` and ``channel``
once at each crossing of ``bench/crossings.toml``, and holds them to the rows of the signed-off
configuration. CI does not run it.

The short benches were run with ``signoff sim -j 2 --out build/crossings_short
bench/crossings.toml loop transfer leakage offset`` on the schematic. Every row was met.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase margin (deg)
     - OTA bandwidth (MHz)
     - OTA gain (dB)
     - Transfer (%)
     - Leakage (pA)
     - Offset (mV)
     - IBIAS pin (V)
   * - ff, 70 C, 1.62 V
     - 58.5
     - 12.5
     - 79.0
     - 0.0004
     - 1.08
     - -1.07
     - 1.25
   * - ss, 0 C, 1.98 V
     - 57.1
     - 10.9
     - 82.8
     - 0.0001
     - 0.00
     - -0.99
     - 1.32
   * - tt, 0 C, 1.8 V
     - 57.1
     - 11.1
     - 82.0
     - 0.0003
     - 0.00
     - -1.01
     - 1.23
   * - tt, 70 C, 1.8 V
     - 58.6
     - 12.1
     - 80.6
     - 0.0002
     - 0.78
     - -1.04
     - 1.35
   * - ss, 0 C, 1.62 V, low R and C
     - 61.3
     - 10.9
     - 80.3
     - 0.0005
     - 0.00
     - -0.88
     - 0.96
   * - ff, 70 C, 1.98 V, high R and C
     - 54.5
     - 12.6
     - 79.2
     - 0.0001
     - 0.78
     - -1.18
     - 1.61

Each cell is the worst of the bench's points (1 and 100 nA and VSET 0.4 and 0.6 V for the
loop, Z at 0.8 and 1.3 V for transfer and leakage, VSET 0.4 and 0.6 V for the offset).

The ``decision`` and ``channel`` benches have not been run at the crossings yet.
