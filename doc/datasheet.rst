oripstat potentiostat channel
=============================

oripstat holds a working electrode at a set potential and turns its anodic current of 1 to
100 nA into a count of 2 MHz clock periods. It is built on SKY130 for an implantable
electrochemical sensor chip and runs from 1.8 V. At typical it draws 2.31 uA at 10 nA and
0.95 uA in standby with its control cells simulated from the kit's schematic netlists, which
leave out the cells' own capacitance (``supply`` and ``standby`` benches, CI run of commit
4b84a6a). The drawn macro draws more; no run of this project has measured how much.

A current conveyor (CCII) holds the electrode WE at VSET and passes the electrode current,
through a common-gate NMOS pass device, out of a 20 pF MIM capacitor that starts each
conversion at VRST = 1.3 V. A clocked StrongARM comparator fires when the capacitor reaches
VCMP = 0.8 V, and the control closes a PMOS reset switch for one clock and hands the count to
the output register. Each conversion therefore moves the charge Q = C (VRST - VCMP), about
10 pC, and the count is

.. math::

   N = \frac{f_\mathrm{clk}\, Q}{I} + d

where d is about two clocks of detection and reset. No ADC and no resistor sets the gain. You
read the current as I = fclk Q / (N - d), with Q and d from a calibration line.

Figures in this document name the run that made them. "Model" is the real-number model with
parameters extracted at that corner. "Extracted" is a run in ngspice with the drawn core, bias
and comparator taken from their capacitance-only extractions and the control as its routed
netlist of kit cells with each net's extracted capacitance; the cells themselves come from the
kit's schematic netlists, which carry no junction areas and no wiring inside the cell.
"Schematic" is a run of the blocks' schematics. The corners are typical (tt, 1.8 V, 27 C),
slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 70 C, low R and C).

Operation
---------

You hold RESET_N low while the supply and the bench levels settle. The reset switch is then
closed and the capacitor node Z sits at VRST. The control releases the switch within three
falling CLK edges after RESET_N rises, and the first conversion starts.

After power-up, hold RESET_N low for at least 11 time constants (RD + Rs) Ci after VDD and
VSET are up, where RD is the channel's 20 kOhm electrode resistor and Rs and Ci are your
electrode's series resistance and double-layer capacitance. With 10 nF and 500 Ohm that is
about 2.2 ms at typical and 2.5 ms at slow, and WE is then within 10 uV of its final value.
The channel counts the double layer's charging current as electrode current, so whatever is
still to settle falls in the first conversions, at 1 nA all of it in the first. On 10 nF each
10 uV still to settle is 100 fC, 1% of one conversion's charge. A larger Ci needs
ln(VSET Ci / 0.1 pC) time constants for the same 1%, 16 with 1 uF. After a shorter hold,
discard every conversion that starts before that time.

The time constant comes from ``make powerup`` on commit 683f460, which charges a discharged
10 nF electrode with Rs of 500 Ohm through the extracted core. WE came within 1 mV of its final
value after ln(VSET / 1 mV) time constants, 6.0 at VSET 0.4 V and 6.4 at 0.6 V, of 0.20 ms at
typical, 0.23 ms at slow and 0.18 ms at fast. From 0.6 V, 11 time constants leave 10 uV.

The comparator samples Z against VCMP on every rising CLK edge and holds its decision on FIRE
through the low phase. The control samples FIRE on the falling edge, pulls RST_B low for exactly
one clock and transfers the count. COUNT, OVF and OVR load in the low phase after the transfer,
and VALID rises on the next rising edge for one clock. They hold until the next transfer, so
you can read them at any time between two VALID pulses.

The counter restarts at 1 when RST_B is released, so the reset clock is counted and N is the
number of clock periods between successive reset assertions. The first conversion after
RESET_N counts like every other in the logic. On transistors it reads 205 at typical, the
model's steady count.

Standby
-------

You put the channel in standby by holding RESET_N low with the clock running. The reset switch
stays closed, so the electrode stays polarised at VSET and Z stays at VRST. The comparator and
the counter get no clock, and the control holds the comparator's latch reset, so FIRE stays
low. Only the two flip-flops of the RESET_N synchroniser and the inputs of the clock gates see
CLK.

.. list-table::
   :header-rows: 1
   :widths: 46 18 36

   * - Figure, RESET_N low, 2 MHz clock, 100 nA at WE
     - typical
     - Run
   * - Supply current, control cells without their internal capacitance (the drawn macro
       draws more)
     - 0.95 uA
     - ``standby`` (``idd_ua``)
   * - CLK pin, drawn from your clock driver
     - 0.02 uA
     - ``standby`` (``clock_ua``), not in the row above
   * - WE
     - 0.4980 V
     - ``standby``, VSET 0.5 V, 2 mV of I RD
   * - Z
     - 1.2999 V
     - ``standby``, VRST 1.3 V
   * - FIRE, highest level
     - 0.6 mV
     - ``standby`` (``fire_v``)

The figures come from the ``standby`` bench at typical in the CI run of commit 4b84a6a, with
the drawn blocks and the whole control as transistors from the kit's schematic cell netlists.
The ``standby`` row holds that supply current to 1.2 uA at typical alone. No row judges the
standby supply at slow or fast, and no run has measured the drawn macro's standby supply. The
``standby_fire`` row holds FIRE below 0.2 V at every corner; the same run read at most 0.3 mV
at slow and 0.9 mV at fast.

You leave standby by releasing RESET_N. The release is synchronised to the falling CLK edge.
The comparator's clock gate opens on the second falling edge after the release, so the
comparator decides once before the decision that the control first samples, and RST_B rises on
the third falling edge. The first conversion counts like every other, from the reset clock on.

You can assert RESET_N at any time, close to a CLK edge as well. The comparator then gets a
whole last clock pulse or none, and FIRE falls.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 16 18 48

   * - Port
     - Direction
     - Level
     - Use
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     -
   * - WE
     - analog inout
     - VSET - I RD
     - Working electrode. Anodic current leaves the chip here.
   * - VSET
     - analog in
     - 0.4 to 0.6 V
     - Set potential. No DC current.
   * - VRST
     - analog in
     - 1.3 V
     - Reset level. Supplies 0.34 mA peak during a reset at typical (0.38 mA at fast).
   * - VCMP
     - analog in
     - 0.8 V
     - Comparator threshold.
   * - IBIAS
     - analog in
     - 100 nA
     - Drawn out of the pin. The pin sits 0.96 V or more above VSS.
   * - CLK
     - digital in
     - 2 MHz, 50%
     -
   * - RESET_N
     - digital in
     - active low
     - Closes the reset switch and clears the counter and outputs at once. Held low, it keeps
       the channel in standby.
   * - FIRE
     - digital out
     -
     - Comparator decision, for test.
   * - COUNT[14:0], OVF, OVR
     - digital out
     -
     - Result of the last conversion. OVF flags a conversion ended by the counter at 32,767,
       OVR a count below 153.
   * - VALID
     - digital out
     -
     - High for exactly one clock after every transfer, overflow included.

Electrical characteristics
--------------------------

Every figure in the table below comes from one run of ``signoff run signoff/oripstat.toml`` on
a clean clone in CI (commit 2b23fa1), from the bench named in the last column. Blank cells are
corners at which the row is not judged. In the Source column, "extracted" means the drawn
analog blocks from their extraction, "whole control" the routed control as kit transistors
from the kit's schematic cell netlists, without the cells' own junction and wiring
capacitance, and "cut control" the routed control with its cells on the analog nets as kit
transistors and the rest as the kit's logic models inside ngspice (see Layout below).

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 14 16

   * - Figure
     - typical
     - slow
     - fast
     - Source
     - Run
   * - Count at 100 nA
     - 205
     - 229
     - 182
     - extracted, cut control
     - ``channel``
   * - Count at 100 nA, steady conversion
     - 205
     - 229
     - 182
     - model
     - ``model``
   * - Count at 1 nA
     - 20,164
     - 22,530
     - 17,891
     - model
     - ``model``
   * - Linearity, worst reading error from the calibration line (limit 1%)
     - 0.12%
     - 0.15%
     - 0.15%
     - model
     - ``model``
   * - Model against transistors at 100 nA (limit 2%)
     - 0%
     - 0%
     - 0%
     - model; extracted, cut control
     - ``agreement``
   * - Model against transistors at 10 nA, 2,030 against 2,032 counts (limit 1%)
     - 0.10%
     -
     -
     - model; extracted, cut control
     - ``agreement``
   * - Average reading, 20 nA with 10 mV at 10 Hz on SOL (limit 5%)
     - 0.06%
     - 0.10%
     - 0.12%
     - model
     - ``model``
   * - Conveyor transfer, worst deviation from a best-fit line (limit 1%)
     - 0.0004%
     - 0.0003%
     - 0.0001%
     - extracted
     - ``transfer``
   * - Electrode offset, 3 sigma of 30 samples (limit 8 mV)
     - -4.95 mV
     - -5.19 mV
     - -4.70 mV
     - extracted
     - ``offset``
   * - Capacitor-node leakage at 70 C (limit 10 pA)
     -
     -
     - 0.87 pA
     - extracted
     - ``leakage``
   * - Loop phase margin, worst of 1 and 100 nA (limit 45 deg)
     - 73.9 deg
     - 77.2 deg
     - 69.6 deg
     - extracted
     - ``loop``
   * - Loop phase margin, Ci 1 nF to 1 uF from 10 nA, 10 nF to 1 uF at 1 nA, Rs 50 Ohm to 5 kOhm (limit 45 deg)
     - 65.8 deg
     - 69.6 deg
     - 59.9 deg
     - extracted
     - ``loop``
   * - Loop phase margin, 0.3 to 20 uA (limit 45 deg)
     - 59.9 deg
     - 65.8 deg
     - 49.6 deg
     - extracted
     - ``loop``
   * - OTA DC gain, worst of 1 and 100 nA
     - 80.3 dB
     - 78.5 dB
     - 78.3 dB
     - extracted
     - ``loop``
   * - Comparator trip offset, 3 sigma of 30 samples
     - 9.40 mV
     -
     -
     - extracted
     - ``comparator``
   * - Supply current at 10 nA (limit 4 uA)
     - 2.31 uA
     -
     -
     - extracted, whole control (cells without their internal capacitance; the drawn macro
       draws more)
     - ``supply``
   * - Supply current in standby (limit 1.2 uA)
     - 0.95 uA
     -
     -
     - extracted, whole control (cells without their internal capacitance; the drawn macro
       draws more)
     - ``standby``

The count moves with the kit's MIM capacitance corners by about 11% each way. Your
calibration line absorbs it, as it does the comparator's remaining trip offset.

The trip offset is estimated from 30 mismatch samples of the extracted comparator at typical:
a mean of 1.97 mV and a sigma of 2.48 mV, so 9.40 mV at the mean plus 3 sigma against a limit
of 10 mV (``signoff run signoff/comparator.toml`` on commit 31e74e5). Thirty samples give the
sigma a standard error of about 13%, and its 95% confidence interval runs from 1.97 to 3.33
mV, so the limit lies within the estimate's error. The offset shifts the trip level and so the
swing of Z from its 500 mV, which makes it a gain error of the channel that does not move with
the current: 0.5% at one sigma and 1.9% at the mean plus 3 sigma. Each channel's calibration
line absorbs it.

Calibration
-----------

Calibrate each channel with a line of N against 1/I, where I is the electrode current at WE.
The line must minimise the relative error of the reading, with weights 1/N^2 on the residuals
of N. An ordinary least-squares line is pulled by the 20,000-count points, and with 10 pA of
offset current present it misreads 100 nA by several percent. The slope of the line is
fclk Q and its intercept is d.

.. image:: count_vs_current.png
   :alt: Count against electrode current at the three corners, with the reading error from the calibration line

The plot shows the model's count at 21 currents from 1 to 100 nA at each corner, and the error
of the reading from each corner's own line (``model`` bench, drawn by ``make plots``). Below
2 nA the error is set by the capacitor-node leakage and the conveyor's offset current, which read as a few pA of
extra electrode current. Near 100 nA it is set by the quantisation of N to whole clocks.

Operating limits
----------------

The channel sources anodic current only. A cathodic cell current, or a downward step of VSET,
cuts the pass device off and leaves the electrode above VSET until the cell current has
discharged the double-layer capacitance Ci by the step. A 10 mV step at 100 nA into 10 nF
lasts 1 ms, and the conversion that it interrupts reads far too low a current, with no flag. After a
downward step of VSET, discard every conversion that overlaps the interval from the step to
Ci dVSET / I plus 1 ms. The first conversion that starts after that interval reads within 1%
(logic testbench, downward-step case). Run potential sweeps upward, or slowly enough for the
cell current to follow.

The loop is shown stable from 1 nA up to the largest current that the channel passes. RD and
Rs bound the pass current to VSET / (RD + Rs), about 20 uA at VSET 0.4 V and 30 uA at 0.6 V,
which a discharged electrode draws at power-up. The worst margin over the three corners, VSET
0.4 and 0.6 V and Rs from 50 Ohm to 5 kOhm is 49.6 degrees at 20 uA and 50.8 degrees at
10 uA (fast corner), and 60 degrees or more up to 1 uA (``loop`` bench, extracted core,
commit 683f460). Power-up from a discharged 10 nF electrode settles WE within 1 mV of its final
value in 1.1 to 1.4 ms with no overshoot or ringing (``make powerup``, same commit). That is
not yet settled for a reading: 1 mV on 10 nF is 10 pC, the charge of a whole conversion. Hold
RESET_N as Operation says.

The verified range of the count is 1 to 150 nA. OVR flags every count below 153, which is the
count of 150 nA at the slow corner (``make range``, model from the extracted blocks), so
100 nA is never flagged. At the typical and fast corners OVR already flags currents somewhat
below 150 nA (about 137 and 122 counts at 150 nA).

A conversion that reaches 32,767 counts ends with a reset and a transfer with OVF set. This
happens within 16.4 ms when the current stops, reverses or falls below about 0.6 nA, so
COUNT never keeps showing a stale result. A count below 153 sets OVR. 100 nA reads 183 to 230
counts across the corners and is never flagged.

Supply current
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Block
     - typical
     - Run
   * - Bias and conveyor, with the 100 nA bias current
     - 0.71 uA
     - ``offset``, operating point
   * - Comparator at 2 MHz
     - 0.41 uA
     - ``comparator`` (``comparator.toml``)
   * - Control at 2 MHz, with the comparator's clock, cells without their internal capacitance
     - 1.19 uA
     - ``supply`` less the two rows above
   * - Channel at 10 nA, control cells without their internal capacitance
     - 2.31 uA
     - ``supply``
   * - Channel in standby, RESET_N low, control cells without their internal capacitance
     - 0.95 uA
     - ``standby``
   * - CLK pin, drawn from your clock driver
     - 0.02 uA
     - ``supply`` (``clock_ua``), not in the rows above

The channel's, the control's, the standby and the CLK pin's figures are from the CI run of
commit 4b84a6a, with the whole control as transistors; the block rows are from their own
benches. The ``supply`` and ``standby`` benches take the control's cells from the kit's
schematic netlists and add only the routed nets' extracted capacitance. Those netlists carry no
junction areas and no wiring inside the cell, so the charge of the cells' own diffusion and
wiring, which switches on every clock, is missing from the control's, the channel's and the
standby rows. The drawn macro, whose extraction holds that capacitance, draws more than they
say. No bench reads the supply current of the extracted macro.

The control's output register, OVF and OVR are 17 latches behind the kit's clock gate, so
only its 20 flip-flops see every clock.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the
figures below are an estimate from ``.noise`` (``signoff sim signoff/oripstat.toml noise``
at each corner; no row judges them). The main term is the
conveyor's input noise at WE. The double-layer capacitance turns a noise voltage v at the
start and end of a conversion into a charge error of Ci v, and 10 uV is 1% of Q. The bench
integrates the noise at WE from the conversion rate of each current (10 kHz at 100 nA, 100 Hz
at 1 nA) up to 10 MHz, because slower noise moves both ends of a conversion alike, and takes
sqrt(2) Ci v over Q as the count noise of one conversion.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Estimate
     - typical
     - slow
     - fast
   * - WE noise at 100 nA
     - 3.6 uV
     - 3.3 uV
     - 4.1 uV
   * - Count noise of one conversion at 100 nA
     - 0.51%
     - 0.46%
     - 0.58%
   * - WE noise at 1 nA
     - 8.1 uV
     - 7.6 uV
     - 8.8 uV
   * - Count noise of one conversion at 1 nA
     - 1.1%
     - 1.1%
     - 1.2%

The noise of successive conversions is largely independent, so averaging n readings divides
it by about sqrt(n).

Loop stability
--------------

The electrode is the loop's dominant pole, and RD (20 kOhm of high-resistance poly between
the pass device and WE) adds a zero at 1/(RD Ci). A lead network at the OTA output (0.13 pF of
MIM in series with 0.74 MOhm of extra-high-resistance poly to VSS) sets the OTA's integrator at
low currents and flattens its gain above 1.6 MHz, so the crossover stays below the OTA's own
poles when the pass device's transconductance grows with the current. The loop gain is taken
by Tian's method with the AC coupling of the bench in place (``loop`` bench, extracted core,
drawn by ``make plots``).

Your electrode's double-layer capacitance sets the smallest current at which the loop holds
45 degrees. The table gives the smallest Ci run that holds at every corner, VSET 0.4 and
0.6 V and Rs from 50 Ohm to 5 kOhm (``loop`` bench, extracted core, commit 683f460). Every Ci
up to 1 uF holds at these currents.

.. list-table::
   :header-rows: 1

   * - Electrode current
     - Smallest Ci
     - Worst margin there
   * - 1 nA
     - 5 nF
     - 53.3 deg
   * - 10 nA
     - 0.5 nF
     - 46.0 deg
   * - 100 nA
     - 100 pF
     - 52.0 deg

A 1 nF electrode at 1 nA gives 26 to 32 degrees, so it can ring after a disturbance.

.. image:: loop_gain.png
   :alt: Loop gain and phase at 1 nA and 100 nA, VSET 0.6 V, three corners

Layout
------

The three analog blocks are drawn by klayout.db scripts and pass the kit's DRC decks and LVS
(``signoff run`` on ``core.toml``, ``bias.toml`` and ``comparator.toml``).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Block
     - Size
     - Area
   * - Core (OTA, pass device, RD, 20 pF MIM array, reset switch)
     - 230.5 um x 102.2 um
     - 23,574 um2
   * - Bias
     - 55.8 um x 75.9 um
     - 4,236 um2
   * - Comparator
     - 32.0 um x 43.5 um
     - 1,390 um2

.. image:: core_layout.png
   :alt: Drawn core

.. image:: bias_layout.png
   :alt: Drawn bias

.. image:: comparator_layout.png
   :alt: Drawn comparator

The control is placed and routed by the kit's OpenROAD flow (``flow`` bench) with no routing
violation and 0.143 ns of hold slack at worst over the slow and fast corners with a 5% derate
(``make control`` on commit e00c476). The worst setup slack is 0 on the output latches, whose
data arrive while they are open, and the next path has about 8 ns. The data reach those latches
243.77 ns before they close at the slow corner and 248.20 ns at the fast one, from OpenSTA's time
borrowing with the same derate, so they borrow at most 5.5 ns of their open phase
(``signoff sim signoff/oripstat.toml flow`` on commit 7f1d142). Its routed netlist, 142
cells and the tap cells on 1,339 um2 of cell area, is the control that every transistor bench
simulates, with the extracted capacitance of each net. The ``supply`` and ``standby`` benches
simulate all of it as kit transistors. The conversion benches cut it at its analog boundary:
the 6 cells on FIRE, RST_B, COMPARE_CLK and FIRE_RESET and the clock buffer that CLK drives
stay kit transistors, and the rest runs as the kit's Verilog models in Icarus inside ngspice
with the corner's cell delays.
Converting 100 nA with the whole control as transistors gave the same counts at the three
corners, 205, 229 and 182 (``make channel-transistors`` on commit 7fa696e, against the cut
control in CI on commit 2b23fa1), and one decision and reset run both ways agreed on every
output, with the cut's RST_B edges at most 1.01 ns late (``fidelity`` bench, same CI run).
On the drawn macro the same decision and reset gave a reset of 1.0004 to 1.0008 clocks, and
the macro's wires added at most 0.027 mV to Z's step at any RST_B release or comparator clock
edge (``macro_reset`` bench of ``signoff/channel.toml``, same CI run). ``make flow-picture`` redraws the picture below from that run.

.. image:: control_layout.png
   :alt: Routed control

Channel macro
~~~~~~~~~~~~~

The channel is delivered as one macro of 309.5 um x 185.5 um (57,418 um2) that passes DRC, LVS
of the whole channel with the control's kit cells and the LEF check (``signoff run
signoff/channel.toml`` on commit ea142d4). VDD and VSS are 3 um straps of metal 4 that stay clear of the MIM
array. Z runs 16 um from the core's capacitor to the comparator between VSS shields, and its
extracted coupling to every clock and logic net is 0.542 fF against a limit of 5 fF, about
0.1% of the swing (same run, on commit ea142d4). The whole macro, extracted as one netlist,
counts 205 at 100 nA at typical (``make macro-count`` on the macro of commit 4cac764).

.. image:: channel_layout.png
   :alt: Channel macro

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Pin
     - Metal
     - Edge
     - Position (um)
   * - VSS
     - met4
     - west
     - y 1 to 4
   * - IBIAS
     - met2
     - west
     - y 78
   * - VSET
     - met3
     - west
     - y 118
   * - VDD
     - met4
     - west
     - y 181.5 to 184.5
   * - WE
     - met3
     - south
     - x 160
   * - VRST, VCMP
     - met3
     - east
     - y 105, 106
   * - FIRE
     - met2
     - north
     - x 208
   * - CLK, RESET_N, COUNT_0 to COUNT_14, OVF, OVR, VALID
     - met2
     - north
     - x 221 to 274

Positions are from the macro's lower left corner, rounded to 1 um. The LEF gives each pin's
exact box.

You get these views of the channel:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - View
     - Source
   * - Schematic
     - ``ip/channel.spice`` with the three blocks' subcircuits and the control's routed netlist
   * - GDS
     - ``build/layout/channel.gds``, written by ``make layout``
   * - LEF
     - ``build/layout/channel.lef``, written by ``make macro``
   * - Extracted netlists
     - The blocks' from ``signoff extract`` and the channel's from ``signoff run signoff/channel.toml``
   * - Real-number model
     - ``model/analog.sv``
   * - RTL and flow
     - ``rtl/control.sv`` and ``flow/``, routed by ``make control``

The GDS, the LEF and the extracted netlists are build outputs.
