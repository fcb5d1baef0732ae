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
                                      | RD 10k        | comparator |--FIRE-->|         |
                                      v               +------------+         +---------+
                                     WE  (electrode; Randles cell to CE)
```

## Results

Figures on the schematic from `signoff run signoff/oripstat.toml` on this commit (SIGNOFF OPEN,
with the open rows below). The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C,
high R and C) and fast (ff, 1.98 V, 70 C, low R and C). A blank cell is a corner at which the
row is not judged.

| Row | Limit | typical | slow | fast | Bench |
|---|---|---|---|---|---|
| Counts per conversion at 100 nA | 190 to 220 (typical), 160 to 240 | 204 | 229 | 181 | `channel` |
| Conveyor transfer, worst deviation | at most 1% | 0.0003% | 0.0005% | 0.0001% | `transfer` |
| Electrode offset, 3 sigma of 30 samples | within 8 mV | -4.37 mV | | | `offset` |
| Capacitor-node leakage | at most 10 pA | | | 0.78 pA | `leakage` |
| Loop phase margin, worst of 1 and 100 nA | at least 45 deg | 63.1 deg | 60.8 deg | 65.7 deg | `loop` |
| Supply current at 10 nA | at most 4 uA | 0.80 uA | | | `supply` |

The count moves with the kit's MIM capacitance corners (about 11% each way). The calibration
line absorbs it, so it is no error of the reading.

Rows that are not built yet (the real-number model, its agreement with the transistors, the
SystemVerilog logic and its flow, the drawn core and the planted faults) stand in
`signoff/pending` with their reasons. CI prints that list after every run.

A whole-channel transient costs about 0.3 s of CPU per clock with the hand-written control
(a 20 us slice at typical, `make slice`, which includes the operating point). No CI transient of the
whole channel runs past 500 clocks.

## Getting started

You need the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice 45, Python 3.11 and `signoff`,
the sign-off command of this project. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Set up the Python tools, then run the tests and the whole sign-off:

    make setup
    make check

`make channel` runs the main job alone: the whole channel converting 100 nA at the typical
corner. `make test` runs the measurement tests only. `.ci/run` installs what it needs and calls
the same two commands.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | One SPICE subcircuit per block: `bias`, `core`, `comparator`, `control`, and `channel`, which wires them |
| `bench/` | ngspice testbenches, one per figure group, and the bench fixture (Randles cell, bias source) |
| `scripts/` | Post scripts of the benches (`transfer_fit.py`, `loop_margin.py`) and the `measure` package |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurement code; `tests/cases/` holds inputs written for them |
| `doc/` | Design review and design notes |

## Ports of `channel`

| Port | Direction | Level | Note |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| WE | analog inout | VSET - I RD | Working electrode. Anodic current leaves the chip here. |
| VSET | analog in | 0.4 to 0.6 V | Set potential, conveyor Y input. No DC current. |
| VRST | analog in | 1.3 V | Reset level. It supplies the charge of each reset, up to 0.2 mA peak. |
| VCMP | analog in | 0.8 V | Comparator threshold. It sees the comparator's kickback, so feed it from 1 kOhm or less. |
| IBIAS | analog in | 100 nA | Drawn out of the pin. The pin is the reference gate, one source-gate voltage below VDD (0.96 V at slow), so a cascoded NMOS sink can draw it. |
| CLK | digital in | 2 MHz, 50% | |
| RESET_N | digital in | active low | Holds the reset switch closed. Its release is synchronised to CLK falling. |
| FIRE | digital out | | Comparator decision, held through the low phase of CLK. |

COUNT[14:0], VALID, OVF and OVR come with the SystemVerilog counter and output register. Until
then the count is the number of clock periods between successive falls of the internal RST_B,
which the `channel` bench measures.

## Blocks

| Block | Contents | Supply current, typical |
|---|---|---|
| `bias` | Cascoded PMOS reference unit fed by IBIAS (100 nA out of the pin), and copies of repeated units that set PBIAS, PCAS, NCAS and NBIAS | 0.71 uA with `core` and IBIAS |
| `core` | Folded-cascode OTA, nfet_01v8_lvt pass device, 20 pF of MIM, pfet_01v8_lvt reset switch, RD of 10 kOhm | (with `bias`) |
| `comparator` | StrongARM latch, matched inverters and a NOR SR latch, no static current | 0.077 uA |
| `control` | Kit standard cells: RESET_N synchroniser and a one-clock reset pulse | 0.081 uA |

The `bias` and `core` figure is the operating point of the `offset` bench at VSET 0.5 V. The
comparator and control figures are the mean over the `decision` bench at typical, which drives
both blocks from a bench ramp on a 20 pF capacitor (`signoff sim signoff/oripstat.toml decision
--corner typical`; no row judges that bench).
