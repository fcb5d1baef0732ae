Design review
=============

The channel plan was reviewed before any circuit was designed, by reviewers who saw only the
specification and the plan. They worked concrete cases through it by hand and ran no
simulation. A second reading of the plan added the cases C1 and C2. The first whole channel
was then reviewed with its netlists, benches and sign-off run, which added D1 to D5. The
signed-off channel was reviewed with a clean-clone CI run, loop runs above the range and
timed slices of the channel, which added E1 to E6 and five lesser points (L1 to L5). The plan
for the loop, the modes and CI was read against the built circuit, which added P1 to P5. The
drawn channel was reviewed with its configurations, the flow's results and a simulation of the
flow's netlist, which added F1 and two minor points, here FM1 and FM2 to keep them apart from
M1 and M2 above. The plan for the macro was read against signoff's checks for drawn blocks and
the flow as installed, which added G1 to G5. The macro was reviewed with a clean-clone CI run,
held-out runs of the loop and a trial of the routed control inside ngspice, which added H1 to
H5, taken up in that order. The plan for the co-simulated control was read against the
routed netlist and that trial, which added K1 to K5. The table keeps each case that held, with the fix that the design carries and the test or run
that covers it. No limit of the specification was changed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 10 pA of offset current at any corner, points from 1 to 100 nA. An ordinary
       least-squares line of count against 1/I has an intercept of 17 counts instead of 2 and
       misreads 100 nA by 6.7%, so the 1% linearity row fails on a linear channel.
     - serious
     - The calibration and every linearity figure minimise relative error (weights 1/N^2),
       against the electrode current at WE. The conveyor transfer fit uses the same weights.
     - ``tests/test_fit.py`` (10 pA offset: 0.65% with the relative fit, 5.8% with an
       ordinary one); ``transfer`` bench; the ``linearity`` row on the ``model`` bench, every
       corner, which fits the same line to 21 currents from 1 to 100 nA.
   * - R2
     - 1 nA, a folded cascode of 85 dB and 1 MHz. The OTA integrates at the crossover, which
       falls below the RD zero, so the margin is about 29 degrees.
     - serious
     - A wide input pair in weak inversion for gm per current, and a small pass gate. The plan
       asked for 8 MHz of OTA bandwidth into 60 fF. The extracted core reaches 6.5 to 7.3 MHz,
       set by 16 fF of wiring on G, and with the specification's cell the crossover at 1 nA
       still lies above the zero at 1/(RD Ci), for 84 degrees or more.
     - ``stability`` row on the ``loop`` bench at 1 and 100 nA, VSET 0.4 and 0.6 V, every
       corner; it prints the OTA's gain and bandwidth beside the margin. No row holds the
       bandwidth itself.
   * - R3
     - Slow corner, VSET 0.6 V, 100 nA. RD at its high corner, 45 dB of gain and 5.5 mV of
       random offset add up to 8.3 mV.
     - serious
     - Budget of 4.5 mV random, 0.5 mV systematic (60 dB or more of gain) and 1.2 mV for I RD.
       The input pair and folding sinks are sized from the kit's mismatch models. RD is now
       20 kOhm for the loop over the electrode's range (E3), so I RD takes up to 2.4 mV and the
       budget 7.4 mV.
     - ``offset`` bench, 30 mismatch samples at VSET 0.4 and 0.6 V (``offset`` and
       ``offset_corners`` rows).
   * - R4
     - Typical corner, 10 nA. About 36 flip-flops at 52 nA each put the channel at 3.9 uA
       against 4.0 uA, and a 100 MOhm bias shunt adds up to 13%.
     - serious
     - The output register, VALID and OVF are clocked through the kit's clock gate, the logic
       is budgeted at 1.4 uA, and the bias source has 1 GOhm in parallel.
     - ``supply`` bench with the synthesised control in the channel, typical. The control's
       output register, OVF and OVR load through sky130_fd_sc_hd__dlclkp_1, so 20 of its 37
       flip-flops see every clock.
   * - R5
     - The synthesised channel has about 1,500 transistors. A 1 ms supply record at one to two
       seconds of CPU per clock takes up to an hour.
     - serious
     - No CI transient of the whole channel runs past 500 clocks. The supply bench takes 128
       clocks of the ramp and one reset event, spread over the conversion time.
     - ``supply`` and ``channel`` benches; the cost per clock is recorded in the README. With
       the synthesised control a clock costs about 4 s of CPU, so the ``channel`` bench reads
       one conversion, the ``supply`` bench averages 64 clocks of the ramp, and the
       ``decision`` bench closes its switch with the control's reset path alone.
   * - R6
     - A: the current stops mid-ramp and nothing is ever transferred, so COUNT keeps showing
       100 nA. B: a 10 mV downward step of VSET at 100 nA cuts the pass device off for 1 ms and
       the conversion reads 9.1 nA with no flag.
     - serious
     - At 32,767 the counter ends the conversion with a reset and a transfer with OVF set.
       Conversions after a downward VSET step are invalid for a stated time (see C2).
     - Logic bench (``logic_bench`` row): the ``stall`` case expects an OVF transfer within
       16.4 ms, and the ``step`` case a reading within 1% from the first conversion that starts
       after the discard interval.
   * - M1
     - The first count after RESET_N left out the reset clock (201 instead of 202).
     - minor
     - The counter restarts at 1 when RST_B is released.
     - Logic bench, ``steady`` and ``reset`` cases (every conversion after RESET_N, the first
       included, against the model's own count). On transistors the first conversion reads
       one count low (206 against 207 at typical, ``channel`` and ``agreement`` benches), which
       the datasheet states.
   * - M2
     - 10 mV at the AC generator puts 31 uV on SOL, and a mean of per-conversion readings
       reads 4.9% high.
     - minor
     - About 3.2 V peak at the generator for 10 mV on SOL, and the reading is total charge over
       whole probe periods.
     - Stretch row ``ac_reading`` on the model.
   * - M3
     - Supply current and leakage come out of ngspice with either sign, but their rows have
       only a maximum.
     - minor
     - Benches print magnitudes, and the measurement scripts are tested with negative inputs.
     - ``supply`` and ``leakage`` benches; ``tests/test_scripts.py``.
   * - M4
     - Fast process, 70 C and 1.62 V. The reset switch's reverse gate drive falls to 0.32 V and
       its channel leakage can rise about 6000 times over the 1.98 V case.
     - minor
     - The crossing is run once outside CI; a longer or stacked switch if needed.
     - Crossing run of the ``leakage`` bench at 1.62 V, recorded in the design notes.
   * - M5
     - Above about 40 uA the count equals d and the reading divides by zero.
     - minor
     - OVR is set for a count below 4.
     - Logic bench, ``overrange`` case (15 uA and 6 uA).
   * - M6
     - A series voltage source at the pass gate sits between two capacitive impedances and
       reads no crossover.
     - minor
     - The loop is opened at the OTA's sense input (X to XS) by Tian's method.
     - ``loop`` bench.
   * - M7
     - A 100 MOhm shunt on the bias current source moves IBIAS by 6 to 12% across corners.
     - minor
     - 1 GOhm shunt.
     - Bench fixture (``bias_source``).
   * - M8
     - The reset edge couples through the pass device's Cgd and adds up to 1.5 counts to d.
     - minor
     - It scales with the current in weak inversion, so the count stays linear in 1/I. The
       model carries it as a term of its own (``recovery_s``, the time of the current that the
       loop's recovery stands for), taken from one-clock resets at 100 nA and 10 nA.
     - The model's extraction (``reset`` decks of the ``model`` and ``agreement`` benches),
       which prints ``recovery_s`` at every corner; ``tests/test_model.py`` and
       ``tests/test_model_benches.py`` for the split and the term's count. The ``linearity``
       row does not see the kick, because a current-proportional charge only moves d.
   * - C1
     - Steady 100 nA. VALID shares the clock gate that opens only for a transfer, so it is set
       by the first transfer and never cleared. A reader waiting for an edge gets one result,
       and a reader polling the level cannot count conversions.
     - serious
     - VALID is high for exactly one clock after every transfer (overflow included) and is
       clocked from the free-running clock. COUNT, OVF and OVR hold until the next transfer.
     - Logic bench: every case checks one VALID pulse of one clock for each transfer, and
       COUNT, OVF and OVR held between transfers.
   * - C2
     - Steady 100 nA, VSET steps down 10 mV mid-ramp. The interrupted conversion ends just
       after the 1 ms cut-off with about 2,100 counts and no flag, so a rule that discards
       results arriving within 1 ms discards nothing. The 5 pC that WE sags while the gate
       recovers returns through RD over about 100 us, so the next readings are high too.
     - serious
     - Every conversion that overlaps the interval from the step to Ci dVSET / I plus 1 ms is
       invalid. The datasheet and the downward-step case of the logic bench use that rule.
     - Logic bench, ``step`` case; the datasheet's operating limits state the rule.
   * - D1
     - Slow corner (ss, 1.62 V, 0 C). The IBIAS pin is the lower drain of two PMOS diodes and
       sits at 0.17 V, below the 0.3 V that a cascoded NMOS sink needs.
     - serious
     - The pin is the gate of the reference unit, with a low-voltage cascode on PCAS from a
       branch of its own. It sits one source-gate voltage below VDD (0.96 V at slow).
     - Project row ``ibias_pin`` on the ``offset`` bench, every corner; ``make crossings``.
   * - D2
     - The OTA tail copies a w=2 reference with one w=6 device, and the kit's width bins give
       2.4 times instead of 3 times.
     - serious
     - Every ratio in ``bias`` and ``core`` is built from repeated units of one size.
     - Project row ``ota_gain`` on the ``loop`` bench, every corner; LVS of the drawn core in
       ``signoff run signoff/core.toml``, which holds each unit's size.
   * - D3
     - The ``decision`` bench closes Z with a w=20 l=0.35 switch, not the core's w=10 l=0.5.
     - minor
     - The bench uses the core's switch size.
     - ``decision`` bench.
   * - D4
     - The locked offset row samples mismatch at typical alone, while the worst case of R3 is
       the slow corner with RD high.
     - minor
     - A project row with the same figure and limit at the slow and fast corners.
     - Project row ``offset_corners``, 30 samples.
   * - D5
     - A 1 um2 comparator input pair gives 8.3 mV of trip offset (1 sigma). At slow the count
       of 229 then reaches 241 at 3 sigma, past the conversion row's 240.
     - serious
     - A 10 um2 input pair, 0.5 um2 latch devices and a slow tail that keeps the kickback on
       a 1 kOhm reference near 14 mV. The comparator draws 0.32 uA instead of 0.2 uA.
     - Project row ``comparator_offset`` on the ``comparator`` bench of
       ``signoff/comparator.toml``, 30 samples at typical on the drawn comparator. The channel's
       count at slow is held by the ``conversion`` row.
   * - E1
     - The model's C came from a transistor ramp at 100 nA, the point that the ``agreement``
       row judges, so the model's slope there was the transistors' whatever the gain or C, and
       the closing edge's kick, which depends on the current, was folded into C.
     - serious
     - C is the AC capacitance of Z with the channel's wire and the comparator's input gate.
       The kick is a term of its own (M8), and the reset level comes from the ramp's start,
       freed of the kick by resets at two currents.
     - ``agreement`` row at every corner, whose bench prints the model's parameters beside
       ``error_pct``; ``tests/test_model.py`` (``reset_kick``).
   * - E2
     - A control that shortens RST_B or releases it early leaves the first conversion after
       RESET_N, the one that the ``channel`` bench reads, unchanged.
     - serious
     - The ``channel`` run prints the length of RST_B's first low pulse after a comparator
       decision and Z at its end. RESET_N is released in the middle of a low phase of CLK in
       every bench that releases it.
     - Project rows ``reset_clocks`` (one clock within 1%) and ``reset_level`` (Z within 5 mV
       of VRST) on the ``channel`` bench, every corner.
   * - E3
     - Fast corner, the specification's cell. The margin falls to 45.7 deg at 300 nA, 23.4 deg
       at 1 uA and -20 deg at 10 uA, and OVR stays low there, while power-up and upward VSET
       steps draw such currents.
     - serious
     - A lead network at G (a 0.13 pF MIM capacitor to 0.74 MOhm of extra-high-resistance
       poly to VSS) and RD of 20 kOhm hold the loop from 1 nA up to the 20 to 30 uA that RD and
       Rs let through at power-up. OVR flags every count below 153, the slow corner's count at
       150 nA, the top of the verified range.
     - Project rows ``loop_margin_low_current``, ``loop_margin_cells`` and
       ``loop_margin_high_current`` on the ``loop`` bench, every corner; the logic bench's OVR
       case at 152 and 153 counts; ``make powerup``, recorded in the design notes (Power-up).
   * - E4
     - The crossing table came from the hand-written control of the first channel.
     - minor
     - ``make crossings`` reruns every crossing with the synthesised control and the drawn core,
       bias and comparator.
     - The crossing tables in the design notes, which name their commits. Every block bench
       and the ``channel`` bench met their rows at every crossing (commits f96641a and 9f0bc0e,
       with the Yosys-mapped control). The ``channel`` bench met them again with the routed
       control (commit 5b01a06).
   * - E5
     - The transfer fit's offset takes in any constant leak, so the planted pass-device dummies
       (about 50 pA at fast) still read 0.0001% on the ``transfer`` row.
     - serious
     - A row on the fitted offset current.
     - Project row ``transfer_offset`` on the ``transfer`` bench, at most 10 pA, Z at 0.8 and
       1.3 V, every corner.
   * - E6
     - ``.ci/run`` on a clean clone took 2,445 s and failed, because the ``agreement`` bench
       had no time-out of its own and a clock of the whole channel cost about 5 to 7 s of CPU.
     - serious
     - The cost of a clock is cut (design notes, Whole-channel runs), and every long bench has
       a time-out of at least three times its measured cost.
     - ``.ci/run`` on a clean clone; the CPU a clock (``make slice``), the wall time and the CPU
       time are recorded in the README with their commit.
   * - L1 to L5
     - L1: the supply row leaves out the charge of the clock input. L2: VRST's peak current was
       given as 0.2 mA without a run. L3: the comparator's offset was read on a probe with no
       20 pF on VIN. L4: this table claimed 8 MHz for R2 and that two rows cover M8. L5: the
       flow's constraint comment had the outputs change on CLK falling.
     - minor
     - L1: measured on the ``supply`` bench (``clock_ua``). L2: measured on the ``channel``
       bench (``vrst_peak_ma``). L3: the ``comparator`` bench drives VIN on 20 pF of MIM. L4:
       R2 and M8 above. L5: the comment now says that COUNT, OVF, OVR and VALID load on CLK
       rising.
     - L1 and L2: the README's port table and supply figures. L3: ``comparator_offset`` row.
       L5: ``flow/constraint.sdc``.
   * - P1
     - Sleep with IBIAS at zero leaves G between two off cascodes, and the pass device leaks
       about 25 pA at fast and 70 C.
     - serious
     - Planned with sleep: a pull-down of G from a bias-present detector inside ``bias``.
     - Planned with sleep, not built. The sleep bench will print G and the WE leakage.
   * - P2
     - Every bench starts with RESET_N low. A comparator whose clock is gated keeps its SR
       latch's operating point, possibly the metastable middle with crowbar current, and
       RESET_N asserted near a rising edge can leave a runt clock and a half decision.
     - serious
     - The control drives the comparator's clock through a kit clock gate that opens after the
       synchroniser releases, before FIRE is first sampled, and a reset input on the SR latch
       (NOR3 on both sides) holds FIRE low while the control is held.
     - Project rows ``standby`` and ``standby_fire`` on the ``standby`` bench; the logic
       bench's standby and runt-edge cases; the transistor run at the runt edge in the design
       notes (RESET_N asserted near a rising edge).
   * - P3
     - With RD of 10 kOhm and 6.5 to 7.3 MHz of OTA bandwidth, the crossover at 1 nA into
       1 nF lies below the cell's zero (26 to 35 deg).
     - serious
     - Rows from 10 nF at 1 nA and from 1 nF at 10 nA. 1 nF at 1 nA stays a design target, and
       the datasheet gives the smallest cell against current.
     - ``loop_margin_low_current`` and ``loop_margin_cells`` rows. The target is not met
       (26.1 deg at fast on the extracted core) and stands in ``signoff/pending``.
   * - P4
     - Standby draws about 0.81 uA, and a loop remedy of more folding current (about 0.3 uA)
       would break a 1.0 uA standby row.
     - serious
     - The remedy is held within 0.2 uA at typical and the standby row is 1.2 uA. The lead
       network draws no current, so the analog supply stays 0.709 uA at typical.
     - ``standby`` row (at most 1.2 uA at typical) and the ``supply`` row.
   * - P5
     - 30 minutes on 8 cores was taken to mean two hours on 2 cores, but never measured, while
       two configurations and three extracted blocks were added.
     - serious
     - The CPU time of ``.ci/run`` is recorded and held within 180 minutes, and a clock of the
       whole channel costs at most 3 s of CPU.
     - ``.ci/run`` prints its CPU time and its children's at the end; the README records it.
   * - F1
     - The flow's final netlist (140 cells, among them 11 clkbuf_16 and 19 clkdlybuf4s15_1)
       was not the 112-cell Yosys netlist that every transistor bench ran. Alone at typical it
       drew 2.11 uA against 0.79 uA, so the supply row, the flow's slack and any later LVS
       belonged to different netlists.
     - serious
     - One netlist from RTL to GDS. The flow is sized for a 2 MHz micro-power block (area
       mapping, nothing above x2, clkbuf_1 clock tree without dummy loads or insertion delay, no
       port buffers, hold margin of the corner difference plus the drift after global
       routing), and its CDL, with the SPEF capacitance on each net and the ports mapped by
       name, is the ``control`` cell of every transistor bench. The reset test runs the routed
       Verilog. The Yosys script and the hand-written converter are retired.
     - ``tests/test_control_netlist.py`` (every configuration's control netlist and the reset
       test's netlist against the placed instances of the DEF), ``tests/test_cdl_to_control.py``
       (port mapping by name, capacitance units, missing and extra ports), the ``supply`` row on
       the routed netlist, ``make slice`` and the CI time in the README.
   * - FM1
     - The README's table of the repository listed ``layout/`` as the core's script alone and
       ``signoff/`` as two configurations.
     - minor
     - The table follows the tree.
     - The README.
   * - FM2
     - The ``agreement`` and ``decision`` benches time the reset with a hand-written copy of the
       control's path from FIRE to RST_B in the bench fixture, so a change to that path in the
       RTL does not reach them.
     - minor
     - The hand-written path is gone. Both benches run the routed control cut at its analog
       boundary (H1), so the whole path from FIRE to RST_B is the routed netlist, partly as
       transistors and partly as the kit's Verilog models with the flow's delays. No cut by
       name and no proof of a separate module are needed.
     - ``tests/test_cut_control.py`` (the two parts hold every placed cell once), the
       ``agreement`` and ``decision`` benches, and the ``fidelity`` bench against the whole
       control as transistors.
   * - G1
     - LVS fails on ideal elements, and the channel's schematic carried ten estimated wire loads
       while the control's simulated netlist carries its SPEF capacitance.
     - serious
     - ``ip/channel.spice`` has no wire estimates, and ``make control`` also writes
       ``build/control/control_lvs.spice`` without capacitance, which LVS reads.
     - LVS of ``signoff/channel.toml``.
   * - G2
     - The flow's copy of the cell library differs from the kit's in four cells whose poly
       around contacts breaks the kit's rules.
     - serious
     - The flow does not use them (``DONT_USE_CELLS`` in ``flow/config.mk``).
     - DRC of ``signoff/channel.toml`` on the routed control in place.
   * - G3
     - A count on the extracted channel costs about 250 clocks after the flow, layouts and
       extraction, and no wiring that passes LVS moves it out of its row.
     - moderate
     - The macro's row is Z's coupling to the clock and logic nets (5 fF at most), and the
       extracted count is ``make macro-count``.
     - The ``z_coupling`` row of ``signoff/channel.toml`` and the README's record of ``make
       macro-count``.
   * - G4
     - The flow places the control's pins on any side and moves them with any change.
     - serious
     - ``flow/pins.tcl`` constrains the sides, and ``layout/channel.py`` reads the pin boxes
       from the GDS and stops when one is missing or on another side.
     - ``tests/test_channel_pins.py`` and LVS of ``signoff/channel.toml``.
   * - G5
     - The reset path cannot be cut from the routed netlist by name, because repair and clock
       tree synthesis add buffers without the module's prefix and the path runs through the
       counter's full-count term.
     - minor
     - Closed with FM2. The cut follows the analog boundary nets, not a module's name.
     - As FM2.
   * - H1
     - CI cannot land from a 2-core machine. ``.ci/run`` on 77aa1be used 248 minutes of user
       CPU, 160 of them in the three 250-clock ``channel`` transients at about 13 s a clock, and
       an array of four channels multiplies it.
     - serious
     - The control is cut at its analog boundary, and its logic runs in Icarus inside ngspice
       through d_cosim in the ``channel``, ``agreement`` and ``decision`` benches. ``supply``
       and ``standby`` keep the whole control as transistors. A short bench at every corner
       runs one decision and reset both ways and holds them together.
     - ``make slice`` (0.66 s of CPU a clock with the cut, 11.3 s with the whole control, on
       the clone of 2b23fa1) and the CI time and CPU in the README (clean clone of 2b23fa1:
       28.3 minutes on 8 cores, 95.6 minutes of CPU, with the macro's bench and the 10 nA
       conversion; e3b263d, the same benches: 30.4 minutes and 125.3 minutes; b7988fc, with the
       lanes' priorities: 28.0 minutes and 114.7 minutes), the ``fidelity`` bench's rows.
   * - H2
     - The macro's top-level wires (Z's route to the comparator, RST_B under the capacitor's
       plate, FIRE, the comparator's clock, the bias lines) entered no transient that CI ran.
     - serious
     - The ``macro_reset`` bench of ``channel.toml`` runs the short decision-and-reset case at
       every corner on the extracted macro and on the channel's schematic with each leaf block
       and the routed control from its own extraction, so that the two runs differ by the
       macro's wires alone.
     - The ``macro_reset_clocks``, ``macro_reset_level`` and ``macro_wire_share`` rows, and
       the ``rst_b_over_z`` fault (RST_B on metal 5 over the plate's strap), which the share
       row catches at every corner.
   * - H3
     - At 100 nA the count is about 205, so the routed counter above bit 7, its output register
       above bit 7 and OVF were used by no transistor or mixed run.
     - serious
     - The ``agreement`` bench also converts 10 nA at typical on the cut control (about 2,030
       counts) and reads COUNT off the output register. The logic bench on the routed netlist
       already reaches every bit: 19,902 counts at 1 nA, and in its stall case the full count of
       32,767 with OVF, twice in a row while the current stays off
       (``signoff sim signoff/oripstat.toml logic`` on commit 470fa9b).
     - The ``agreement_10na`` row (COUNT within 1% of the model's count of the same run) and
       the ``logic_bench_routed`` row.
   * - H4
     - The flow's setup slack reads exactly 0 ns on output latches whose data arrive while
       they are open, so the row passes at its bound and shows no margin.
     - lesser
     - The flow bench reads OpenSTA's time borrowing on the 17 output latches at slow and fast
       and prints the time left from the data's arrival to the closing edge.
     - The ``flow_latch_margin`` row (243.77 ns at slow), ``tests/test_flow.py``.
   * - H5
     - The comparator's trip offset of 9.40 mV at the mean plus 3 sigma lies within the
       sampling error of a 30-sample estimate of the 10 mV row.
     - lesser
     - The README and the datasheet give the estimate's mean and sigma, the sigma's standard
       error of about 13% and its 95% interval, and the offset's effect on the count, a gain
       error of 0.5% at one sigma that each channel's calibration absorbs.
     - The README's Results section and the datasheet's table notes
       (``signoff run signoff/comparator.toml`` on commit 31e74e5).
   * - K1
     - A kit Verilog model that differs from its transistors, or a COUNT bridge on the wrong
       bit, passes a comparison of RST_B and Z alone, and 2,030 counts leave COUNT_11 to
       COUNT_14 and OVF at 0.
     - serious
     - The ``fidelity`` bench compares every output and cut net a quarter clock after each CLK
       edge. signoff's ``logic`` check holds each kit cell type of the logic part to its
       Verilog model at every corner. The logic bench runs on the routed netlist as well, with
       its 1 nA and stall cases. A walking one checks the wrapper's port order.
     - The ``fidelity_levels`` row, ``signoff run build/control/cut/logic_cells.toml
       --only logic`` in CI, the ``logic_bench_routed`` row, ``tests/test_cut_control.py``.
   * - K2
     - Unit delays put the cut's RST_B edge 1.5 to 2 ns ahead of the transistors' at slow, the
       whole 2 ns tolerance.
     - serious
     - The logic takes each corner's cell delays from an SDF that OpenROAD writes from the
       routed database with the kit's Liberty nearest that corner, annotated in the wrapper.
       ``make control`` fails when Icarus reports any SDF message. The clock buffer that CLK
       drives stays transistors, so the slow bench edge reaches no bridge, and the logic's
       clock tree gives up d_cosim's 1 ns output delay as far as its cells' delays allow.
     - The ``fidelity_rst_b_edges`` row at every corner.
   * - K3
     - Two 30-clock whole-transistor runs at three corners cost about 45 minutes beside the cut
       runs.
     - moderate
     - The short bench runs about eight clocks. The cut channel was timed with ``make slice``
       before the rest, and the README lists each bench's CPU.
     - The README's CPU table (the ``fidelity`` bench, 6.1 minutes of CPU at three corners in
       the run on the CI clone of 4b84a6a).
   * - K4
     - A bridge band of 30% to 70% of the supply turned every output unknown in the trial, and
       no run failed on an unknown at the cut.
     - serious
     - Every bridge into the logic switches at half the supply, out of it at 0 and the supply,
       with delays of 1 ps and edges of 50 ps. The wrapper reports each unknown or floating
       state on a cut net after RESET_N's release.
     - The ``channel_unknown_events``, ``agreement_unknown_events``,
       ``decision_unknown_events`` and ``fidelity_unknown_events`` rows.
   * - K5
     - RST_B coupling 20 fF into Z on the macro passes a one-clock, 5 mV reset, and Z a few
       millivolts above VCMP cannot come from a real operating point while the closed switch
       holds it at VRST.
     - serious
     - The short bench holds VRST's source at VCMP plus 2 mV during reset and raises it to
       1.3 V after release, with a reset-swing row. The macro's half of the case is the next
       step's.
     - The ``fidelity_reset_swing`` row.
   * - S1
     - Supply figures left out the control cells' own capacitance; RESET_N was released with
       1 mV, a whole conversion's charge, still to settle.
     - moderate
     - Figures say so; Operation holds RESET_N 11 (RD + Rs) Ci.
     - No bench; documents only.
