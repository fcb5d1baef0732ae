"""Short decision-and-reset case of the channel"""

import resource

from extraction.runner import ROOT, bench_file, fill_deck, fixture_path, run_deck
from measure import MeasurementError
from measure.wrdata import column, read_columns

PERIOD_S = 500e-9
RELEASE_S = 1.125e-6
STOP_S = 5.5e-6

# VRST's source holds Z about 2 mV above VCMP while the switch is closed. The switch opens at
# 2.5 us, and Z, falling 2.2 to 2.8 mV a clock, passes the comparator's trip level (800.9 to
# 801.5 mV alone) within about a clock. The control acts on the first comparator clock after the
# opening at slow and on the second at typical and fast, with 0.9 mV or more to spare on both
# sides. At slow FIRE already rises on the COMPARE_CLK pulse before the opening, which the
# control ignores while RST_B is low.
START_V = 0.802
VRST_V = 1.3
STEP_S = 2.6e-6
STEP_END_S = 2.7e-6

# Z just before the reset is read this long before RST_B falls, ahead of the CLK edge.
BEFORE_RESET_S = 10e-9

FIGURES = ["supply_v", "release_s", "decision_s", "first_reset_s", "rst_clocks", "z_before_v", "z_reset_v",
           "z_reset_error_mv", "reset_swing_v"]


def vector_lines(command, vectors, per_line=8):
    """One control command over many vectors, continued on lines of per_line."""
    lines = []
    for start in range(0, len(vectors), per_line):
        chunk = " ".join(f"v({vector})" for vector in vectors[start:start + per_line])
        lines.append(f"{command} {chunk}" if start == 0 else f"+ {chunk}")
    return "\n".join(lines)


def deck(name, vectors, header, netlist, channel, subckt, data, stop_s=STOP_S):
    """The case's deck, bench/reset.spice, filled for one run."""
    return fill_deck(bench_file("reset.spice"), {
        "label": name, "header": header, "netlist": netlist, "fixture": fixture_path(), "channel": channel,
        "subckt": subckt, "start_v": START_V, "step_s": f"{STEP_S:g}", "step_end_s": f"{STEP_END_S:g}",
        "vrst_v": VRST_V, "release_s": f"{RELEASE_S:g}", "release_end_s": f"{RELEASE_S + 5e-9:g}",
        "stop_s": f"{stop_s:g}", "period_s": f"{PERIOD_S:g}", "before_reset_s": f"{BEFORE_RESET_S:g}",
        "saves": vector_lines("save", vectors), "writes": vector_lines(f"wrdata {data}", vectors)})


def simulate(name, vectors, header, netlist, channel, subckt, folder, stop_s=STOP_S):
    """Run the case on one channel and return its figures, its waveforms by node and its log.

    channel is the file that defines the subcircuit subckt, netlist the cells that it needs.
    """
    data = folder / name / f"{name}.dat"
    text = deck(name, vectors, header, netlist, ROOT / channel, subckt, data, stop_s)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = run_deck(name, text, folder, FIGURES)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"reset case: the {name} run took {cpu_s:.1f} s of CPU", flush=True)

    columns = read_columns(data)
    time = column(columns, "time", str(data))
    waves = {vector: (time, column(columns, f"v({vector})", str(data))) for vector in vectors}
    log = (folder / name / f"{name}.log").read_text()
    return found, waves, log


def decision_clock(found):
    """Comparator clock after the switch opens whose decision the reset follows, counted from 1.

    The reset starts on the falling edge after that clock's rising edge, so whole clocks
    separate it from the opening.
    """
    return round((found["first_reset_s"] - found["release_s"]) / PERIOD_S)


def report(name, found):
    """Print the run's decision and reset, and fail if the switch opened after VRST's step began."""
    print(f"reset case: {name}: FIRE first rises at {found['decision_s'] * 1e6:.4f} us, the reset follows "
          f"comparator clock {decision_clock(found)} and lasts {found['rst_clocks']:.5f} clocks, Z from "
          f"{found['z_before_v']:.5f} V to {found['z_reset_v']:.5f} V", flush=True)
    if not found["release_s"] < STEP_S:
        raise MeasurementError(f"the switch opened at {found['release_s']:.4g} s in the {name} run, "
                               "after VRST's step began")
