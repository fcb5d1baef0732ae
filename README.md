# oripstat

oripstat is a time-based potentiostat channel on SKY130 for an implantable electrochemical
sensor chip. It holds a working electrode at a set potential between 0.4 and 0.6 V and turns
an anodic electrode current of 1 to 100 nA into a count of 2 MHz clock periods, from a 1.8 V
supply and within a budget of 4 uA.

The channel counts charge. A second-generation current conveyor (CCII) holds the electrode at
VSET and passes its current, through a common-gate NMOS pass device, out of a 20 pF MIM
capacitor that starts each conversion at 1.3 V. A clocked StrongARM comparator fires when the
capacitor reaches 0.8 V, and the control closes a PMOS reset switch for one clock. Every
conversion therefore moves exactly C (VRST - VCMP) = 10 pC, and the count is

    N = fclk C (VRST - VCMP) / I + d

with d about 2 clocks of detection and reset. The gain is set by a capacitor, two levels and
the clock, so the channel needs no ADC and no gain resistor. The reading is linear in 1/N and is
calibrated by a line of N against 1/I that minimises relative error.

```
              VSET   IBIAS                       VRST          VCMP    CLK   RESET_N
               |       |                          |              |      |       |
               |    +--v---+  bias gates      +---+--+           |      |       |
               |    | bias |----------------->| reset|           |      |       |
               |    +------+                  |switch|<--RST_B---+------+-------+--+
            +--v---------------+              +---+--+           |      |          |
            | folded-cascode   |  G   pass       |  Z            |      |          |
            | OTA (PMOS pair)  |---->|nfet|<-----+--||-- 20 pF   |      |          |
            +--^---------------+      |          |               |      |          |
               | XS                 X |          +--->+----------v-+    |    +-----+---+
               +----------------------+               | StrongARM  |<---+--->| control |
                                      | RD 20k        | comparator |--FIRE-->|         |
                                      v               +------------+         +---------+
                                     WE  (electrode; Randles cell to CE)
```

## Results

Figures from `.ci/run` on a clean clone of commit 2b23fa1 (empty HOME, 8 cores); the runs of
e3b263d and b7988fc gave the same figures and verdicts. `signoff run` ended in "SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals" for
`core.toml`, "SIGNOFF PASS bias: 5 passed; not applicable: lef, rebuilt, goals, faults" for
`bias.toml`, "SIGNOFF PASS comparator: 5 passed; not applicable: lef, rebuilt, goals, faults"
for `comparator.toml`, and "SIGNOFF PASS oripstat: 3 passed; not applicable: logic, liberty,
arcs, reference, rebuilt, goals" (38 of 38 spec items, 3 of 3 planted faults caught) for
`oripstat.toml`, and "SIGNOFF PASS channel: 7 passed; not applicable: rebuilt, goals" (the
`z_coupling` row and the three `macro_reset` rows, 2 of 2 planted faults caught) for the
macro's `channel.toml`. The logic check of the cut control's kit cells passed 144 of 144 items
("SIGNOFF PARTIAL", because CI runs it with `--only logic`; see Co-simulated control). 344
tests passed, and 346 in the later runs with the slice timer's new tests. The corners are typical (tt,
1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 70 C, low R and C).
A blank cell is a corner at which the row is not judged. In the Netlist column, "extracted
blocks" means that the drawn core, bias and comparator were simulated from their
capacitance-only extractions. "Whole control" means the routed control as kit transistor cells
with its extracted wire capacitance, the cells from the kit's schematic netlists, which carry
no junction areas and no wiring inside the cell, and "cut control" the same routed control cut
at its analog boundary: its 7 boundary cells as kit transistor cells with their wire
capacitance and its other 134 cells as the kit's Verilog models in Icarus inside ngspice, with
the corner's cell delays (Co-simulated control). signoff's own table labels some of these rows
"schematic", because the control and the benches' kit cells are not drawn.

| Row | Limit | typical | slow | fast | Bench | Netlist |
|---|---|---|---|---|---|---|
| Counts per conversion at 100 nA, COUNT at VALID | 190 to 220 (typical), 160 to 240 | 205 | 229 | 182 | `channel` | extracted blocks, cut control |
| First reset after a decision, RST_B low | 0.99 to 1.01 clocks | 1.0000 | 1.0004 | 1.0001 | `channel` | extracted blocks, cut control |
| Z against VRST at the end of that reset | within 5 mV | -0.57 mV | 0.70 mV | 0.79 mV | `channel` | extracted blocks, cut control |
| Conveyor transfer, worst deviation | at most 1% | 0.0004% | 0.0003% | 0.0001% | `transfer` | extracted core and bias |
| Conveyor transfer, core alone (`core.toml`) | at most 1% | 0.0004% | 0.0003% | 0.0001% | `transfer` | extracted core, bias schematic |
| Transfer offset current, Z at 0.8 and 1.3 V | within 10 pA | 2.61 pA | 2.96 pA | 3.11 pA | `transfer` | extracted core and bias |
| Electrode offset, 3 sigma of 30 samples | within 8 mV | -4.95 mV |  |  | `offset` | extracted core and bias |
| Electrode offset at slow and fast, 3 sigma of 30 samples | within 8 mV |  | -5.19 mV | -4.70 mV | `offset` | extracted core and bias |
| Capacitor-node leakage | at most 10 pA |  |  | 0.87 pA | `leakage` | extracted core and bias |
| Loop phase margin, worst of 1 and 100 nA | at least 45 deg | 73.9 deg | 77.2 deg | 69.6 deg | `loop` | extracted core and bias |
| Loop phase margin at 1 nA, Ci 10 nF and 1 uF, Rs 50 Ohm and 5 kOhm | at least 45 deg | 72.3 deg | 75.8 deg | 67.7 deg | `loop` | extracted core and bias |
| Loop phase margin at 10 and 100 nA, Ci 1 nF and 1 uF, Rs 50 Ohm and 5 kOhm | at least 45 deg | 65.8 deg | 69.6 deg | 59.9 deg | `loop` | extracted core and bias |
| Loop phase margin at 0.3, 1, 10 and 20 uA | at least 45 deg | 59.9 deg | 65.8 deg | 49.6 deg | `loop` | extracted core and bias |
| OTA DC gain, worst of 1 and 100 nA | at least 60 dB | 80.3 dB | 78.5 dB | 78.3 dB | `loop` | extracted core and bias |
| IBIAS pin voltage | at least 0.5 V | 1.27 V | 0.96 V | 1.61 V | `offset` | extracted core and bias |
| Supply current at 10 nA | at most 4 uA | 2.31 uA |  |  | `supply` | extracted blocks, whole control; cells without their internal capacitance, the drawn macro draws more |
| Supply current in standby, RESET_N low | at most 1.2 uA | 0.950 uA |  |  | `standby` | extracted blocks, whole control; cells without their internal capacitance, the drawn macro draws more |
| FIRE in standby, highest level | at most 0.2 V | 0.6 mV | 0.3 mV | 0.9 mV | `standby` | extracted blocks, whole control |
| Linearity of count against 1/I, 1 to 100 nA | at most 1% | 0.123% | 0.148% | 0.146% | `model` | model from extracted blocks |
| Model against transistors at 100 nA | at most 2% | 0.00% | 0.00% | 0.00% | `agreement` | model, extracted blocks, cut control |
| Model against transistors at 10 nA, COUNT in the first VALID pulse | at most 1% | 0.099% |  |  | `agreement` | model, extracted blocks, cut control |
| Average reading, 20 nA with 10 mV at 10 Hz on SOL (stretch) | at most 5% | 0.062% | 0.103% | 0.121% | `model` | model from extracted blocks |
| Bias start-up into a cascoded sink (`bias.toml`) | at most 5 mV | 0.014 mV | 0.044 mV | 0.083 mV | `startup` | extracted bias |
| Comparator trip offset, 3 sigma of 30 samples (`comparator.toml`) | within 10 mV | 9.40 mV |  |  | `comparator` | extracted comparator |
| Logic testbench failures | 0 | 0 |  |  | `logic` | RTL with the model |
| Unknown outputs after RESET_N | 0 | 0 |  |  | `reset` | RTL and routed netlist |
| Routing violations of the control | 0 | 0 |  |  | `flow` | routed control |
| Setup slack, slow and fast with 5% derate | at least 0 ns | 0 ns |  |  | `flow` | routed control |
| Hold slack, slow and fast with 5% derate | at least 0 ns | 0.140 ns |  |  | `flow` | routed control |
| Time left before the output latches close, slow and fast with 5% derate | at least 0 ns | 243.77 ns |  |  | `flow` | routed control |
| Coupling from Z to the clock and logic nets (`channel.toml`) | at most 5 fF | 0.542 fF |  |  | `coupling` | extracted macro |
| Reset after a decision from VCMP plus 2 mV, RST_B low (`channel.toml`) | 0.99 to 1.01 clocks | 1.0004 | 1.0008 | 1.0004 | `macro_reset` | extracted macro |
| Z against VRST at the end of that reset (`channel.toml`) | within 5 mV | 0.99 mV | 0.80 mV | 1.31 mV | `macro_reset` | extracted macro |
| Z's step at RST_B releases and comparator clock edges, macro less schematic (`channel.toml`) | at most 0.45 mV | 0.022 mV | 0.016 mV | 0.027 mV | `macro_reset` | extracted macro, blocks and control |
| Logic testbench failures on the routed netlist | 0 | 0 |  |  | `logic` | routed netlist, kit cell models |
| Unknown states on the cut nets after RESET_N | 0 | 0 | 0 | 0 | `channel` | extracted blocks, cut control |
| Unknown states on the cut nets after RESET_N | 0 | 0 | 0 | 0 | `agreement` | extracted blocks, cut control |
| Unknown states on the cut nets after RESET_N, 10 nA | 0 | 0 |  |  | `agreement` | extracted blocks, cut control |
| Unknown states on the cut nets after RESET_N | 0 | 0 |  |  | `decision` | extracted comparator, cut control |
| Unknown states on the cut nets after RESET_N | 0 | 0 | 0 | 0 | `fidelity` | extracted blocks, cut control |
| Reset after a decision from VCMP plus 2 mV, RST_B low | 0.99 to 1.01 clocks | 1.00035 | 1.00067 | 1.00033 | `fidelity` | extracted blocks, whole control |
| Z against VRST at the end of that reset | within 5 mV | 0.61 mV | 0.53 mV | 0.78 mV | `fidelity` | extracted blocks, whole control |
| Rise of Z over that reset | at least 0.45 V | 0.504 V | 0.502 V | 0.505 V | `fidelity` | extracted blocks, whole control |
| Outputs and cut nets that differ, whole against cut control | 0 | 0 | 0 | 0 | `fidelity` | extracted blocks, whole and cut control |
| RST_B edges, whole against cut control | within 2 ns | 0.703 ns | 1.005 ns | 0.732 ns | `fidelity` | extracted blocks, whole and cut control |

`offset_corners`, `ibias_pin`, `ota_gain`, `loop_margin_low_current`, `loop_margin_cells`,
`loop_margin_high_current`, `transfer_offset`, `reset_clocks`, `reset_level`, `standby`,
`standby_fire`, `startup`, `comparator_offset`, `z_coupling`, `macro_reset_clocks`,
`macro_reset_level`, `macro_wire_share`, `logic_bench_routed`, `flow_latch_margin`,
`agreement_10na`, the five `unknown_events` rows and the five `fidelity` rows are project rows.
The coupling is read from the extraction, which is the same at every corner. The flow's slack is the
worst over its own slow and fast corners, and the setup slack of 0 is on the output latches,
whose data arrive while they are open (the next path has about 8 ns). OpenSTA's time borrowing
on those latches leaves 243.77 ns from the data's arrival to the closing edge at the slow corner
and 248.20 ns at the fast one, so they borrow at most 5.5 ns of their open phase. At 10 nA
the model counted 2,030 and COUNT read 2,032. COUNT_11 to COUNT_14 and OVF stay low at that
count, so only the logic bench on the routed netlist drives them (19,902 counts at 1 nA, and
32,767 with OVF in its stall case). The count moves with the kit's MIM capacitance corners (about 11% each way), which the
calibration line absorbs.

The comparator's trip offset row is an estimate from 30 mismatch samples: a mean of 1.97 mV and
a sigma of 2.48 mV give 9.40 mV at the mean plus 3 sigma (`signoff run signoff/comparator.toml`
on commit 31e74e5). Thirty samples put a standard error of about 13% on the sigma (95% interval
1.97 to 3.33 mV), so the 10 mV limit lies within the estimate's error. The offset moves the
trip level and thus the 500 mV swing of Z, a gain error of the channel that does not depend on
the current: 0.5% at one sigma and 1.9% at the mean plus 3 sigma, which each channel's
calibration line absorbs.
`doc/datasheet.rst` gives these figures as a user guide.

`.ci/run` on the clean clone of b7988fc returned 0 after 1,682 s (28.0 minutes) of wall time
on 8 cores and used 112.5 minutes of user and 2.2 minutes of system CPU (its own `times` line),
inside both the 30 minutes and the 120 minutes aimed at. The `agreement` bench at typical set
the wall time (1,442 s), and signoff's planted faults of `oripstat.toml` ran for 68 s after it.
Two runs before it, with the same benches and figures, show how far the machine moves these
totals. The run of 2b23fa1 took 28.3 minutes and 95.6 minutes of CPU. The run of e3b263d
(time-outs, documents and the slice timer changed) took 30.4 minutes and 125.3 minutes of CPU,
over both aims, with the benches of the whole control 40 to 50% slower than in the run before
(`supply` 1,304 s against 861 s) while those of the cut moved by under 10%. In that run the
10 nA conversion shared its core with the other lanes for its first minutes. Since b7988fc
the blocks' and the macro's lanes run at a lower priority and the channel's configuration
leaves a core for the conversion (Getting started). The run before, on 3e75634 without the macro's bench
and the 10 nA conversion, took 29.7 minutes and 149.9 minutes of CPU, with a cut of 16 cells
and ngspice's trtol of 1 in every deck of the cut (design notes, Co-simulated control). The
run after b7988fc, on 1977a56 (documents, time-outs and the cut script's walk of the clock
tree changed), returned 0 with the same verdicts after 29.6 minutes and used 135.3 minutes of
user and 2.6 minutes of system CPU, over the 120 minutes aimed at, with the planted faults of
`channel.toml` at 867 s; the CPU row stands in `signoff/pending`. A 2-core machine should need
about an hour.

The table gives the CPU (user and system) of each part of CI. The parts that this release
changed or added were run again on the built clone of 2b23fa1 after CI with `/usr/bin/time`
(`signoff sim signoff/oripstat.toml BENCH` at the rows' corners, `signoff run` for the macro's
configuration), up to eight at a time, so each reads a little above its share of the CI run
and the column adds up to more than the run's 95.6 minutes. The other parts did not change
since the clone of 4b84a6a, on which they were measured the same way.

| Part | Control in it | CPU (minutes) | Run |
|---|---|---|---|
| `agreement`, three corners | cut | 31.4 (typical 25.8 with the 10 nA conversion of 2,032 clocks, slow 3.0, fast 2.6) | 2b23fa1 |
| `channel.toml`: extractions, `macro_reset` at three corners and the two planted faults | whole, flat | 23.1 | 2b23fa1 |
| `channel`, three corners | cut | 7.1 | 2b23fa1 |
| `fidelity`, three corners, twice 11 clocks | whole and cut | 7.0 | 2b23fa1 |
| `decision`, typical, 500 clocks | cut | 3.7 | 2b23fa1 |
| `supply`, typical, 88 clocks | whole | 13.1 | 4b84a6a |
| `standby`, three corners, 20 clocks | whole | 4.3 | 4b84a6a |
| `model`, three corners | RTL | 1.7 | 4b84a6a |
| `flow` | routed | 2.0 | 7f1d142, `signoff sim` |
| `loop`, `offset`, `transfer`, `leakage`, `logic`, `reset` | none or RTL | 2.8 | 4b84a6a |
| `comparator.toml` | | 6.7 | 4b84a6a |
| `core.toml`, `bias.toml`, the kit cells' logic check | | 1.4 | 4b84a6a, with the macro's configuration of then |
| `make control`, `make test` | | 1.8 | 4b84a6a |

A clock of the channel costs 0.66 s of CPU with the cut control and 11.3 s with the whole
control as transistors (`make slice` and `make slice CONFIG=bench/transistors.toml` at typical,
one after the other on the built clone of 2b23fa1 with nothing else running, with the slice
timer of commit e1257b4). The cut of 16 cells cost 2.12 s a clock and the whole control
8.24 s in the same slices on the clone of 4b84a6a, on a faster machine. The `channel` bench
reads the first conversion after RESET_N and stops 400 ns after VALID rises (at most 250
clocks), and the `agreement` bench's conversions stop the same way (at most 253 clocks at 100
nA and 2,303 at 10 nA), the `supply` bench runs 88 clocks and the `standby` bench 20. Each
bench's time-out is at least three times its wall time in the slowest CI run so far (e3b263d).

The crossings of the ranges are run by `make crossings` outside CI. Every block bench met its
rows at every crossing (commit f96641a), and the `channel` bench met its rows at every crossing
with the Yosys netlist of commit 9f0bc0e and again with the routed control of commit 5b01a06
(counts 182 to 230). With the lead network, the redrawn comparator and the standby control
(commit f98abef), every bench met its rows at every crossing again, the new loop rows and the
standby bench's FIRE row included (worst loop margin 55.5 degrees, counts 182 to 230). The
tables and figures are in `doc/design_notes.rst`.

The power-up of the electrode, VSET stepped with the reset switch closed and Ci discharged, is
run by `make powerup` outside CI. On commit 683f460 WE settled within 1 mV of its final value in
1.1 to 1.4 ms at every corner and VSET, with at most 1.1 uV of overshoot and no ringing, while
the pass device carried up to 34 uA (design notes, Power-up). That is not yet settled for a
reading: 1 mV on 10 nF is 10 pC, a whole conversion's charge. The datasheet's Operation says how
long to hold RESET_N low after power-up.

The verified range of the count is 1 to 150 nA. `make range` runs the model from 1 to 150 nA at
every corner outside CI. On commit e00c476 it gave 0.18% of linearity or less and 153 counts
at 150 nA at the slow corner, the count below which OVR is set, so 100 nA (183 to 230 counts)
is never flagged.

## Layout of the blocks

Every analog block is drawn by a short klayout.db script in `layout/`, which writes
`build/layout/BLOCK.gds` (`make layout`). The three scripts share the drawing steps of
`layout/devices.py`: a diffusion island with its fingers, a tap strip, a row of device groups
whose terminals reach metal 2 tracks, and metal 3 trunks that join the tracks of a net. There is
no router. Each block passes the kit's KLayout DRC deck and Magic's full rules and matches its
schematic in LVS in its own configuration of kind analog, and `make picture` renders the
pictures below from the built GDS.

| Block | Script | Size | Area | Configuration |
|---|---|---|---|---|
| `core` | `layout/core.py` | 230.5 um x 102.2 um | 23,574 um2 | `signoff/core.toml` |
| `bias` | `layout/bias.py` | 55.8 um x 75.9 um | 4,236 um2 | `signoff/bias.toml` |
| `comparator` | `layout/comparator.py` | 32.0 um x 43.5 um | 1,390 um2 | `signoff/comparator.toml` |

The areas are the `area_um2` figures of the three `signoff run` results.

![Drawn core](doc/core_layout.png)

In the core the MOSFETs are on the left. From the bottom they are the folding sinks as series
stacks between dummy strips (FL FR FR FL), the NMOS cascodes with the pass device, the tail
units beside the input pair, the input pair as two rows of fingers (ABBA over BAAB) in an
n-well of its own on TAIL, and the mirror load, PMOS cascodes and reset switch. RD sits south of
the pass device as two units, beside the lead network of the OTA output: its capacitor under
the foot of the G trunk and its resistor as five folded strips of extra-high-resistance poly. The eleven MIM units share one bottom plate on the right, and their top plates
are joined by a metal 4 cross.

![Drawn bias](doc/bias_layout.png)

In the bias the NBIAS stack is drawn as one of the core's sink strips between dummy strips,
and the four-device diode stacks of NCAS and PCAS are folded into two strips each (bottom).
Above them are the NMOS cascode pair, the reference unit with every copy of it on PBIAS in one
row between dummies (XMR and its NBIAS copy share a source in the middle), and the PMOS cascode
pairs in ABBA beside the PCAS diode. XRPBIAS sits east of the IBIAS and PBIAS trunks.

![Drawn comparator](doc/comparator_layout.png)

In the comparator the rows run from the tail (bottom) through the input pair, each side split
into two halves drawn ABBA in two mirrored diffusions between dummies, the NMOS latch with the
buffer NMOS, and the PMOS latch with the precharge and buffer PMOS, each mirrored about the
block's axis. The two NOR gates of the SR latch are the kit's own sky130_fd_sc_hd__nor3_1
layouts, placed as instances with a kit tap cell between them (top). The set gate is mirrored,
so the A inputs of both gates sit beside the axis and set and clear reach their lane by
mirrored wiring. The spare input of the set gate is tied to its VGND rail, and RESET leaves the
clear gate's C input on a metal 2 track labelled at the west edge. The trunks of the two
latch sides sit at mirrored places, so both latch nodes carry the same wiring.

Two faults are planted as patches in `tests/cases/` for the drawn blocks.
`fault_rd_via_missing.patch` leaves out the via from RD to the X trunk, which LVS of
`core.toml` catches. `fault_reference_diode.patch` wires the bias reference as a diode at its
own drain, in the schematic and the layout alike, which the `offset_corners` row catches.

## Channel macro

`layout/channel.py` places the drawn core, bias and comparator and the control's routed GDS
from the flow, and joins them with wires of its own (`make layout` builds the blocks and the
macro, `make macro` the macro and its LEF alone). The macro is 309.5 um x 185.5 um (57,418
um2), and `signoff/channel.toml` signs it off as one block: DRC, LVS of the whole channel with
the control's kit cells, the LEF, its coupling row and the rows of its transient.

![Channel macro](doc/channel_layout.png)

The core sits on the south edge with the bias mirrored to its west, so the bias's cascode and
sink trunks face the core's bias inputs across a 15 um gap. NBIAS joins on one metal 2 row, and
PCAS, NCAS and PBIAS each take a metal 3 column in the gap. The comparator sits over the top of
the core's Z trunk, and Z rises 16 um on metal 3 into its input row, with VSS on metal 3 at both
sides, metal 2 below and the middle VSS strap across it. The control is in the north-east
corner, the far side from the conveyor's input pair. Its clock, reset and FIRE lines reach the
comparator on metal 4 over the comparator's upper half, 23 um or more above the end of Z. RST_B
leaves the control on its south side and runs on metal 2 under the capacitor's bottom plate to
the switch, so the grounded plate lies between it and the top plate. VSS runs under the core,
up the east side, where it takes the bottom plate's reset current, and across the macro between
the two rows. VDD runs over the top row and down the west gap. No supply strap crosses the MIM
array. The supply straps are 3 um of metal 4.

`flow/pins.tcl` holds the control's pins to the sides that the macro expects: FIRE, the
comparator's clock and its reset on the west, RST_B on the south, and CLK, RESET_N and the
outputs on the north. `layout/channel.py` reads the control's outline and its pin boxes and
labels from the GDS, draws its own metal over every pin it joins, and stops with an error when
a pin is missing or on another side. `scripts/write_lef.py` writes `build/layout/channel.lef`
from the GDS: the outline, every pin on its own metal, and obstructions over the rest of every
metal layer that the macro uses.

| Pin | Metal | Edge | Position (um) |
|---|---|---|---|
| VSS | met4 | west | y 1 to 4 |
| IBIAS | met2 | west | y 78 |
| VSET | met3 | west | y 118 |
| VDD | met4 | west | y 181.5 to 184.5 |
| WE | met3 | south | x 160 |
| VRST | met3 | east | y 105 |
| VCMP | met3 | east | y 106 |
| FIRE | met2 | north | x 208 |
| CLK, RESET_N, COUNT_0 to COUNT_14, OVF, OVR, VALID | met2 | north | x 221 to 274 |

Positions are from the macro's lower left corner and rounded to 1 um. The LEF gives each pin's
exact box.

The macro's coupling row is the capacitance from Z to every clock and logic net (CLK, the
comparator's clock, FIRE, RST_B, RESET_N, the comparator's reset, the outputs and every net of
the control), summed from the extracted channel by `scripts/z_coupling.py`: at most 5 fF, about
0.1% of the 0.5 V swing. It is 0.542 fF (`signoff run signoff/channel.toml` on commit
ea142d4): 0.468 fF to RST_B, where the switch track crosses the Z trunk inside the core, and
0.074 fF to the comparator's clock inside the comparator. The wires that the macro draws add
none. The comparator's own internal nodes (the input pair's drains, the tail and the latch)
are not counted, because their coupling to Z is part of the comparator's characterised
kickback. `fault_z_via_missing.patch` leaves out the one via on Z between the core and the
comparator, which LVS of `channel.toml` catches.

The macro's transient is the `macro_reset` bench of `channel.toml` (`scripts/macro_bench.py`).
It runs the short decision-and-reset case of the `fidelity` bench (`bench/reset.spice`, which
both benches fill in) twice at every corner: on the macro's flat extraction, whose control is
kit transistors with the macro's drawn wiring, and on `ip/channel.spice` with the core, bias,
comparator and routed control each from its own extraction. `layout/control.py` writes the
control's own view for that (`build/layout/control.gds`, made by `make macro`), with drawing
metal and the schematic's port names over the flow's pin shapes. The two runs then differ by
the wires that the macro draws between the blocks. Z's step at an edge is Z 10 ns after the
edge's crossing at half the supply less Z 2 ns before it, so Z's ramp of about 5 uV a ns at
100 nA adds little and cancels between the runs. The bench compares the steps at each RST_B
release and each comparator clock edge, and leaves out a clock edge whose reads take in an
RST_B edge. Its rows hold the macro's reset to one clock within 1%, Z within 5 mV of VRST at the
end of it, and the macro's step within 0.45 mV of the schematic's at every such edge (about
5 fF from a 1.8 V edge). `fault_rst_b_over_z.patch` reroutes RST_B on metal 5 over the top
plate's metal 4 strap, which adds 13.1 fF from RST_B to Z and passes LVS, and the share row
catches it at every corner.

| Row (`channel.toml`, `macro_reset` bench) | Limit | typical | slow | fast |
|---|---|---|---|---|
| Reset after a decision from VCMP plus 2 mV, RST_B low, extracted macro | 0.99 to 1.01 clocks | 1.0004 | 1.00078 | 1.0004 |
| Z against VRST at the end of that reset, extracted macro | within 5 mV | 0.986 mV | 0.802 mV | 1.314 mV |
| Z's step at RST_B releases and comparator clock edges, macro less schematic, worst | at most 0.45 mV | 0.022 mV | 0.016 mV | 0.027 mV |
| CPU of the bench (macro and schematic runs) | | 277 s | 282 s | 267 s |

The figures come from `signoff run signoff/channel.toml -j 3` on commit c028ac1, with the
three corners beside each other and other work on the machine. The CPU is ngspice's, as the
bench prints it for each run. With the planted fault the share row read 1.128, 0.863 and
1.400 mV at typical, slow and fast. The run ended in "SIGNOFF PASS channel: 7 passed; not
applicable: rebuilt, goals" after 1,021 s, with 26.4 minutes of CPU (1,568.6 s user and 15.3 s
system), 713 s of the wall time in the two planted faults, which run the new fault's three
corners one after the other.

`signoff/oripstat.toml` keeps listing the leaf blocks with their layouts, because a listed
parent hides its children's layouts, and its benches simulate the blocks' extractions with the
control's routed netlist. The count at 100 nA on the extracted macro costs about 250 clocks of
a flat netlist and does not fit beside the rest of CI, so `make macro-count` runs it at
typical with `bench/macro.toml`. On the macro of commit 4cac764 (its layout script unchanged
since but for a comment) it counted 205 at 100 nA, the count of the channel bench with the
blocks extracted one by one, with the first reset 1.0004 clocks long and Z within 0.23 mV of
VRST at its end. The run took 77 minutes and 75.6 minutes of CPU, about 18 s a clock, and the
bench's time-out is 300 minutes.

### Views

| View | File | Made by |
|---|---|---|
| Schematic | `ip/channel.spice` with `ip/core.spice`, `ip/bias.spice`, `ip/comparator.spice` and the control's routed netlist | committed; `make control` writes the control's `build/control/control.spice` (with each net's capacitance) and `control_lvs.spice` (without) |
| Cut control | `build/control/cut/CORNER/control_cut.spice` with `control_cut.vvp`, `control_logic.v` and each corner's `control_logic.sdf` | `make control` |
| GDS | `build/layout/channel.gds` | `make layout` |
| LEF | `build/layout/channel.lef` | `make macro` |
| Extracted netlists | `build/extracted/BLOCK.spice` and the channel's in `build/signoff/channel/` | `signoff extract signoff/BLOCK.toml BLOCK`, `signoff run signoff/channel.toml` |
| Real-number model | `model/analog.sv` | committed |
| RTL and flow | `rtl/control.sv`, `flow/` | committed; `make control` routes it |

The GDS, the LEF and the extracted netlists are build outputs and are not committed.

## Real-number model

`model/analog.sv` models the analog part for Icarus: Z falls from the reset level by
(gain I + offset + leakage) dt / C, and the comparator decides on CLK rising at its trip level.
Its figures come from block simulations that the `model` and `agreement` command benches run
in ngspice at the corner of the run, on the extracted core, bias and comparator
(`scripts/extraction`). Each block deck is a plain ngspice deck in `bench/extraction`, whose
fields in dollar braces (`${header}`, `${current_a}`) the extraction fills in. The filled deck
is kept beside its log in the run folder, where `ngspice -b` runs it again by hand, and
`python3 -m extraction.runner DECK NAME=VALUE ...`, run in `scripts/`, prints a filled deck for
values of your own. A field left without a value stops the run.

| Figure | Block deck |
|---|---|
| C | AC current into Z held from 0.8 to 1.3 V, with the channel's wire and one comparator input gate on Z |
| Reset level, recovery | Ramps after a one-clock reset from VCMP at 100 nA and 10 nA, clocked comparator and wire load on Z, each extrapolated back to the opening of the switch. The part of the start that grows with the current is the loop's recovery from the closing edge (`recovery_s`) |
| Leakage | Operating points with Z held from 0.8 to 1.3 V, no cell current, Rct taken out |
| Gain, offset | Relative line of Iz against Ix, Z held at 1.05 V, 1 to 100 nA |
| Trip level, delay | Comparator alone, input falling 0.6 mV per clock on 20 pF |

The `model` bench then runs `model/conversion_bench.sv` with `rtl/control.sv` at 21 currents
from 1 to 100 nA and prints `linearity_pct` from the calibration line. It writes the points
to `linearity.csv` in its run folder. It also prints `ac_error_pct`, the average reading at
20 nA with 10 mV at 10 Hz on SOL over two probe periods. The `agreement` bench compares the
model's count at 100 nA with the first conversion of the transistor channel after RESET_N,
with the analog blocks extracted and the control cut at its analog boundary. At typical it also
converts 10 nA, about 2,030 clocks, in the model and on the transistors, and reads that count
off COUNT_0 to COUNT_14 in the first VALID pulse, so the routed counter's and output register's
bits above bit 7 are used in ngspice. The 10 nA conversion is the longest run of CI, so it
starts first and runs beside the block decks, the model and the 100 nA conversion, as a second
single-threaded ngspice. Their deck is `bench/conversion.spice`, which the bench fills
with the corner's header and netlist, the current and the length of the run. The filled copy
in the run folder runs by hand with `ngspice -b`. It shares its run to the first VALID pulse
and its reading of COUNT with the `channel` bench through `bench/first_conversion.control`,
an ngspice script that both `source`. Both benches fail when any simulation fails. Note that
`signoff sim signoff/oripstat.toml agreement --corner slow` (or `fast`) ends in exit status 1
with the two 10 nA rows "not measured", because `sim` looks for them at the corner it runs.
`signoff run` judges them at typical alone, as the rows say.

The figures below are from the CI run of the Results section.

| Bench | Figure | typical | slow | fast |
|---|---|---|---|---|
| `model` | `linearity_pct` | 0.123% | 0.148% | 0.146% |
| `model` | `ac_error_pct` | 0.062% | 0.103% | 0.121% |
| `model` | count at 100 nA | 205 | 229 | 182 |
| `agreement` | transistor count, first conversion, cut control | 205 | 229 | 182 |
| `agreement` | `error_pct` | 0% | 0% | 0% |

The planted fault `fault_pass_dummies.patch` gives the pass device an end dummy on each side
of its own diffusion. The off nfet_01v8_lvt dummies draw about 50 pA out of Z at the fast
corner, and the `linearity` row reads 3.5% there.

## Getting started

You need the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice 45, Icarus Verilog 13, Yosys with
read_slang, OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout, Python 3.11 and
`signoff`, the sign-off command of this project. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Set up the Python tools, then run the tests and the whole sign-off:

    make setup
    make check

`make check` draws the blocks and routes the control first, because every bench of
`signoff/oripstat.toml` simulates the blocks' extractions and the routed control. It then runs
the drawn blocks' configurations one after another in one lane, and the tests in another. Once
the tests have passed, the channel's configuration starts, because its 10 nA conversion is the
longest run, and beside it a third lane draws the macro, checks the control's kit cells and
runs the macro's configuration. The blocks' and the macro's lanes run at a lower priority
(`nice`), and the channel's configuration takes all but one core, because its `agreement`
bench runs a second ngspice at typical, so that the 10 nA conversion keeps a core of its own. Each step writes its log into `build/check`, and the logs and
`signoff/pending` are printed once every lane has ended.
`make channel` runs the main job alone: the whole channel converting 100 nA at the typical
corner with the cut control. `make test` runs the tests only, `make control` routes the control
and writes its SPICE and its cut, `make channel-transistors` converts at the three corners with
the whole control as transistors (about an hour), and `make plots` runs the loop and model
benches at every corner and redraws the datasheet's curves. `.ci/run` installs what it needs and calls the same two commands. KLayout's Python module and matplotlib come from PyPI through
`requirements.txt`.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | One SPICE subcircuit per block: `bias`, `core`, `comparator`, and `channel`, which wires them with the routed `control` |
| `rtl/` | The conversion control in SystemVerilog |
| `model/` | The real-number model of the analog channel |
| `layout/` | The three block scripts (`core.py`, `bias.py`, `comparator.py`), their shared drawing steps (`devices.py`), the macro's script (`channel.py`), the routed control's own view for the macro's configuration (`control.py`), and `render.py`, which renders a GDS to PNG |
| `bench/` | ngspice testbenches, one per figure group, the bench fixture (Randles cell, bias source, the core's surroundings), the model's block decks (`extraction/`), `channel_cut.spice` (the channel wired with the cut control), `reset.spice` (the short decision-and-reset case that the `fidelity` and `macro_reset` benches fill), `conversion.spice` (the `agreement` bench's conversion deck) and `first_conversion.control` (the run to the first VALID pulse that it shares with `channel.spice`), `crossings.toml` for `make crossings`, `macro.toml` for `make macro-count`, `transistors.toml` for `make channel-transistors`, the Icarus benches of the control, the power-up deck with its `powerup.toml` for `make powerup`, and `range.toml` for `make range` |
| `scripts/` | Post scripts of the benches (`transfer_fit.py`, `loop_margin.py`), the model benches (`model_bench.py`, `agreement_bench.py`), the block decks of the model (`extraction`), the `measure` package, the routed control's SPICE writer (`cdl_to_control.py`), the control's cut (`cut_control.py`), the configuration of the kit cells' logic check (`logic_cells.py`), the unknown-state count of the cut (`cut_events.py`), the `fidelity` bench (`fidelity_bench.py`) and the `macro_reset` bench (`macro_bench.py`) with the case they share (`reset_case.py`), the flow's figures, the slice timer, the Icarus bench runner (`logic_bench.py`), the power-up measurement (`powerup_settle.py`) the sum of the extracted coupling from Z to the clock and logic nets (`z_coupling.py`) and the macro's LEF writer (`write_lef.py`) |
| `signoff/` | The five sign-off configurations (`oripstat.toml` for the channel, `core.toml`, `bias.toml` and `comparator.toml` for the drawn blocks, `channel.toml` for the macro), the locked limits and the pending list |
| `tests/` | Tests of the measurement code and of the routed control's netlists; `tests/cases/` holds inputs written for them and the planted faults |
| `flow/` | The OpenROAD flow of the control: `run.sh`, its configuration and its constraints, and `sdf.tcl`, which writes the routed control's delays at one corner |
| `doc/` | The datasheet with its curves, the design review, the design notes and the pictures of the drawn blocks, the macro and the routed control |

## Ports of `channel`

| Port | Direction | Level | Note |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| WE | analog inout | VSET - I RD | Working electrode. Anodic current leaves the chip here. |
| VSET | analog in | 0.4 to 0.6 V | Set potential, conveyor Y input. No DC current. |
| VRST | analog in | 1.3 V | Reset level. It supplies the charge of each reset, with a peak current of 0.34 mA at typical, 0.28 mA at slow and 0.38 mA at fast (`vrst_peak_ma` of the `channel` bench in the CI run of the Results section). |
| VCMP | analog in | 0.8 V | Comparator threshold. It sees the comparator's kickback, so feed it from 1 kOhm or less. |
| IBIAS | analog in | 100 nA | Drawn out of the pin. The pin is the reference gate, one source-gate voltage below VDD (0.96 V at slow), so a cascoded NMOS sink can draw it. |
| CLK | digital in | 2 MHz, 50% | |
| RESET_N | digital in | active low | Holds the reset switch closed, clears the control and stops the comparator's and the counter's clocks (standby). Its release is synchronised to CLK falling. |
| FIRE | digital out | | Comparator decision, held through the low phase of CLK. Low in standby. |
| COUNT_0 to COUNT_14 | digital out | | Clock periods between the last two reset assertions, least significant bit first. They change only at a transfer and hold until the next. |
| OVF | digital out | | The counter reached 32,767 and ended the conversion itself (current stopped, reversed or below about 0.6 nA). |
| OVR | digital out | | The count is below 153, the count of 150 nA at the slow corner and the top of the verified range. |
| VALID | digital out | | High for exactly one clock after every transfer, OVF conversions included. |

## Conversion control

The control in `rtl/control.sv` is SystemVerilog. `make control` places and routes it with the
kit's stock OpenROAD flow (`flow/run.sh`), copies the flow's results to `build/control`, and
`scripts/cdl_to_control.py` turns the flow's own CDL into `build/control/control.spice`, which
is the `control` cell of every transistor bench. That step maps the ports by name into the
channel's order and puts each net's extracted capacitance from the flow's SPEF on it. It also
writes `control_lvs.spice`, the same netlist without capacitors. The control that is routed is
therefore the control that is simulated, and `tests/test_control_netlist.py` fails when the
cells of any netlist that a configuration names, or of the one that the reset test runs,
differ from the placed instances of the flow's DEF (fill cells aside).

The flow is sized for a 2 MHz micro-power block (`flow/config.mk`). The logic is mapped for
area, no cell but the RST_B driver drives harder than x1, the clock tree uses the kit's
smallest clock buffer with no dummy loads and no insertion delay, and the ports get no buffers.
Placement is driven by wire length alone, because the output latches borrow time and report a
slack of 0 that timing-driven placement took for the critical path. The routed netlist
(`make control` on commit 774c996) has 144 cells besides 50 tap cells (1,410 transistors,
1,336 um2 of cell area): 20 flip-flops, 17 latches, 3 clock gates and 11 clkbuf_1 of clock
tree, with no hold buffer.

| Event | Edge of CLK | Effect |
|---|---|---|
| RESET_N asserted | none | Every flop clears at once, RST_B goes low, FIRE_RESET rises and the outputs read 0. COMPARE_CLK and the counter's clock stop |
| RESET_N released | second falling edge after | FIRE_RESET falls and the comparator's and the counter's clock gates open |
| RESET_N released | the rising edge between | First COMPARE_CLK pulse |
| RESET_N released | third falling edge after | RST_B rises and the counter starts at 1 |
| FIRE high, or the counter at 32,767 | falling | RST_B goes low for exactly one clock (a transfer) and the output latches open |
| Transfer | next rising | The output latches close on COUNT, OVF and OVR, and VALID rises |
| Transfer | second rising | VALID falls |

The counter advances on every falling edge and restarts at 1 when RST_B is released, so the
reset clock is counted and the first conversion after RESET_N reads like every other. Three
kit clock gates (sky130_fd_sc_hd__dlclkp_1) drive COMPARE_CLK, the counter's clock and the
output latches' clock. The output register is 17 kit latches (sky130_fd_sc_hd__dlrtp_1) behind
a gate on inverted CLK that the transfer enables. The latches follow the finished interval
through the low phase after the transfer and close on the next rising edge, half a clock from
either counter edge. Only the two flip-flops of the RESET_N synchroniser see CLK in standby.

You run the two Icarus benches with `signoff sim signoff/oripstat.toml logic --corner typical`
and `... reset ...`. `bench/logic_tb.sv` runs the control around the real-number model and
checks every count against the model's own equation and parameters, once on the RTL
(`logic_bench` row) and once on the routed `6_final.v` with the kit's cell models
(`logic_bench_routed` row). On the routed netlist its 1 nA case reads 19,902 counts, with
bits 8 to 14 in use, and its stall case reaches the full count 32,767 with OVF. The conversion
after that OVF transfer restarts at 1 and runs to the full count and OVF again, so the counter's
top and its restart after 32,767 clocks without a decision are both used (`signoff sim
signoff/oripstat.toml logic --corner typical`, commit 26db305). There the bench
takes RESET_N to act 1 ns after it falls, the kit models' unit delay. `bench/reset_tb.sv`
counts the unknown output bits after RESET_N is asserted from power-up, on the RTL and on the
routed netlist. `tests/cases/fault_counter_restart.patch` restarts the counter at 0, which the
`logic_bench` row catches.

### Co-simulated control

A clock of the channel with the whole routed control as kit transistors costs 11.3 s of CPU at
typical on a quiet machine (`make slice`, Results), and the analog blocks alone cost a fraction
of that. The `channel`, `agreement`,
`decision` and `fidelity` benches therefore run the control cut at its analog boundary, as
mixed-signal sign-off does. `make control` writes the cut with `scripts/cut_control.py` from
the routed netlist, so the cut follows any change of the RTL or the flow.

| Part | Cells (routed netlist of this release) | Simulated as |
|---|---|---|
| Boundary | Every cell with a pin on FIRE, RST_B, COMPARE_CLK or FIRE_RESET (the RST_B driver, the comparator's clock gate, the VALID flop, the FIRE_RESET inverter, the NAND that reads FIRE and the NOR that takes FIRE_RESET) and the clock buffer that CLK drives. 7 cells | Kit transistor cells with each net's extracted capacitance |
| Logic | The other 134 cells: synchroniser, clock tree, counter, the registers behind the boundary cells, output latches and their gate | The kit's Verilog models in Icarus inside ngspice (d_cosim), with the corner's cell delays from an SDF that OpenROAD writes from the routed database |

CLK enters the logic through its transistor buffer, because an adc_bridge sees a crossing only
at ngspice's next time point, which on the bench's 5 ns clock edge can lie 2 to 3 ns late.
Each net that crosses the cut has one bridge. Into the logic it switches at half the supply,
out of it at 0 and the supply, with 1 ps of delay and 50 ps edges, because XSPICE's defaults
of 1 ns would move every edge that crosses. The logic's own outputs keep d_cosim's output
delay of 1 ns, because shorter ones let ngspice step back behind Icarus's time. The cut script
takes that 1 ns off the logic's clock tree instead, root first and as far as each cell's delay
allows, so that the registers' outputs leave near their routed time. It gives up at most 0.61
ns at typical, 1.0 ns at slow and 0.44 ns at fast (design notes, Co-simulated control). The decks of the cut set
ngspice's `xtrtol` to 7, because ngspice otherwise takes its time steps seven times tighter
in any deck with an XSPICE device. A net that the boundary cells or a port drive into the
logic keeps its extracted capacitance and the Liberty input capacitance of the logic pins on
it. FIRE reaches the logic through its transistor NAND, and RST_B, COMPARE_CLK and FIRE_RESET
leave through their transistor drivers, so no bridge stands between two analog blocks. Each
corner takes the kit Liberty nearest to it (typical tt_025C_1v80, slow ss_n40C_1v60, fast
ff_100C_1v95), and the SDF keeps the cells' path delays only, because Icarus reads neither
interconnect delays nor timing checks and the transistor side carries no wire resistance.
`make control` fails when a bare Icarus run of the logic reports any SDF message. The wrapper
prints every unknown or floating state on a cut net after RESET_N's release, and every bench
on the cut prints their count as `unknown_events`, whose rows are 0.

Three checks hold the cut to the whole control. signoff's own `logic` check drives the
transistors of each kit cell type of the logic part (22 types) through every input vector and
state at the three corners and compares them with the cell's Verilog model. `make control`
writes its configuration, `build/control/cut/logic_cells.toml`, and CI runs it with
`--only logic`. Its `liberty` and `arcs` checks would judge the kit's own timing tables, which
differ from ngspice by 6 to 13% in leakage and some delays and are not the project's to mend,
so they are not run. The logic bench runs on the routed netlist (above). The `fidelity` bench
runs one decision and one reset at every corner twice, with the whole control as transistors
and with the cut control, and compares every output and cut net a quarter clock after each
CLK edge and RST_B's edges. `make channel-transistors` runs the `channel` bench with the whole
control as transistors at the three corners outside CI (`bench/transistors.toml`). The
`supply` and `standby` benches keep the whole control as transistors, because they measure
its current.

In the CI run of commit 2b23fa1, the `fidelity` bench found no output or cut net that differs
between the two runs at any corner, the cut's RST_B edges 0.703, 1.005 and 0.732 ns after the
whole control's at worst (typical, slow, fast), and no unknown state on the cut. The cut of 16
cells that CI ran before (commit 4b84a6a) put them within 0.058, 0.103 and 0.044 ns at about
three times the cost of a clock. The counts of the two controls at 100 nA:

| Control | Run | typical | slow | fast | RST_B low (clocks) | Z against VRST at its end |
|---|---|---|---|---|---|---|
| Whole, kit transistors | `make channel-transistors`, commit 7fa696e | 205 | 229 | 182 | 1.0004, 1.0008, 1.0003 | -0.06, 0.65, 1.20 mV |
| Cut at the analog boundary | `channel` bench, CI run of commit 2b23fa1 | 205 | 229 | 182 | 1.0000, 1.0004, 1.0001 | -0.57, 0.70, 0.79 mV |

The routed control is the same on both commits. The `channel` deck has since changed in where
its transient stops and in ngspice's truncation-error factor, which acts only in a deck with
XSPICE devices. The whole control's run was not repeated. No count differs, so no finding
stands in `signoff/pending`. `make
channel-transistors` took 62.5 minutes of wall time and 169.6 minutes of CPU (its three
corners in parallel, on a machine loaded with other runs).

## Blocks

| Block | Contents | Supply current, typical |
|---|---|---|
| `bias` | Cascoded PMOS reference unit fed by IBIAS (100 nA out of the pin), and copies of repeated units that set PBIAS, PCAS, NCAS and NBIAS. Drawn and extracted | 0.71 uA with `core` and IBIAS |
| `core` | Folded-cascode OTA of repeated units, nfet_01v8_lvt pass device, 20 pF of MIM, pfet_01v8_lvt reset switch, RD of 20 kOhm, lead network on the OTA output. Drawn and extracted | (with `bias`) |
| `comparator` | StrongARM latch with a 10 um2 input pair and a slow tail, matched inverters and a NOR3 SR latch with a reset input, no static current. Drawn and extracted | 0.41 uA |
| `control` | Routed from `rtl/control.sv`: RESET_N synchroniser, clock gates of the comparator, counter and output latches, one-clock reset pulse, 15-bit counter, output latches and VALID strobe | 1.19 uA, cells without their internal capacitance |

The `bias` and `core` figure is the operating point of the `offset` bench at VSET 0.5 V with
the extracted core and bias (`signoff sim signoff/oripstat.toml offset --corner typical
--samples 0`). The comparator figure is the mean supply of the drawn comparator in its own
`comparator` bench at typical, over the 30 samples of `signoff run signoff/comparator.toml`. The
control's figure is what remains of the `supply` bench at typical (2.31 uA for the whole
channel at 10 nA, CI run of commit 4b84a6a) after the other two rows. It includes the charge of
the comparator's clock, which the control's clock gate drives, and was 0.97 uA with the control
before standby (commit 5b01a06). The bench clock charges the CLK pin of the control, 0.02 uA at
2 MHz (`clock_ua` of the same run; 0.12 uA in the CI run of commit e2ad991, and the control has
been routed again since), which your clock driver supplies and the supply row does not include.

The `supply` and `standby` benches take the control's cells from the kit's schematic netlists
and add only the routed nets' extracted capacitance. Those netlists carry no junction areas and
no wiring inside the cell, so the charge of the cells' own diffusion and wiring, which switches
on every clock, is missing from every control and channel figure above and from the supply and
standby rows of the Results. The drawn macro, whose extraction holds that capacitance, draws
more than they say. No bench reads the supply current of the extracted macro.
