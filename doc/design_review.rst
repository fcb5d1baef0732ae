Design review
=============

The channel plan was reviewed before any circuit was designed, by reviewers who saw only the
specification and the plan. They worked concrete cases through it by hand and ran no
simulation. A second reading of the plan added the cases C1 and C2. The first whole channel
was then reviewed with its netlists, benches and sign-off run, which added D1 to D5. The table keeps each case
that held, with the fix that the design carries and the test or run that covers it. No limit of
the specification was changed.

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
     - The OTA's unity-gain bandwidth into the pass gate is at least 8 MHz at every corner, so
       the crossover lies above the zero at 1/(RD Ci).
     - ``loop`` bench at 1 and 100 nA, VSET 0.4 and 0.6 V, every corner; it prints the OTA's
       gain and bandwidth beside the margin.
   * - R3
     - Slow corner, VSET 0.6 V, 100 nA. RD at its high corner, 45 dB of gain and 5.5 mV of
       random offset add up to 8.3 mV.
     - serious
     - Budget of 4.5 mV random, 0.5 mV systematic (60 dB or more of gain) and 1.2 mV for I RD.
       The input pair and folding sinks are sized from the kit's mismatch models.
     - ``offset`` bench, 30 mismatch samples at VSET 0.4 and 0.6 V.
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
     - None needed, because it scales with the current in weak inversion, so the count stays
       linear in 1/I.
     - ``linearity`` and ``agreement`` rows. The model's reset level is extracted from a
       deck with the closing edge, so the kick is part of d.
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
     - Project row ``comparator_offset`` on the ``decision`` bench, 30 samples at typical.
       The channel's count at slow is held by the ``conversion`` row.
