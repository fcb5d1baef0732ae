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
