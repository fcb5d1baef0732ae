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
   The reference is two PMOS diodes in series, and the pin is the lower diode's drain, so it
   sits at VDD less two source-gate voltages: 0.63 V at typical, 1.16 V at fast and 0.17 V at
   slow (``offset`` bench, ``ibias_pin_v``). The bench's current source is ideal and does not
   mind. A real sink must stay saturated at 0.17 V, which an NMOS mirror in weak inversion at
   100 nA does, but one in strong inversion does not. This is stated in the README and is open
   for the shared-bias array.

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

The reset switch's reverse gate drive is smallest at fast process, 70 C and 1.62 V. The
``leakage`` bench at that crossing (``signoff sim signoff/oripstat.toml leakage --corner fast
--at vdd=1.62``) reads 1.08 pA at Z = 0.8 V and 0.78 pA at Z = 1.3 V on the schematic, so the
0.5 um switch needs no stacking. The other crossings of the ranges (slow and cold for every
block, passives against transistors) have not been run yet.
