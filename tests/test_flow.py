"""Flow figures from the corner report and metrics"""

import json
import pathlib
import subprocess
import sys

import pytest

from measure import MeasurementError
from measure.flow import read_corner_slacks, read_latch_margins, route_violations, worst_latch_margin, worst_slacks

SCRIPTS = pathlib.Path(__file__).resolve().parent.parent / "scripts"
CORNERS = ("slow", "fast")


LATCH_PATH = """Startpoint: interval[{bit}]$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by clk')
Endpoint: output_latch[{bit}].held_bit
          (positive level-sensitive latch clocked by clk')
Path Group: clk
Path Type: max
Corner: {corner}

  Delay    Time   Description
---------------------------------------------------------
 250.00  250.00   clock clk' (rise edge)
   1.83  251.83   clock network delay (propagated)
   0.00  251.83 ^ interval[{bit}]$_DFF_PN0_/CLK (sky130_fd_sc_hd__dfrtp_1)
   1.16  252.99 v interval[{bit}]$_DFF_PN0_/Q (sky130_fd_sc_hd__dfrtp_1)
   0.00  252.99 v output_latch[{bit}].held_bit/D (sky130_fd_sc_hd__dlrtp_1)
         252.99   data arrival time

 250.00  250.00   clock clk' (rise edge)
   1.56  251.56   clock network delay (propagated)
  -0.20  251.36   clock uncertainty
   0.04  251.41   clock reconvergence pessimism
         251.41 ^ output_latch[{bit}].held_bit/GATE (sky130_fd_sc_hd__dlrtp_1)
   1.59  252.99   time borrowed from endpoint
         252.99   data required time
---------------------------------------------------------
         252.99   data required time
        -252.99   data arrival time
---------------------------------------------------------
           0.00   slack (MET)

Time Borrowing Information
--------------------------------------------
clk' nominal pulse width              250.00
clock latency difference               -0.11
library setup time                     -0.05
--------------------------------------------
max time borrow                       {most}
--------------------------------------------
actual time borrow                      {actual}
open edge uncertainty                  -0.20
open edge CRPR                          0.04
--------------------------------------------
time given to startpoint                1.43
--------------------------------------------

"""

# Margins 243.77 ns (slow, bit 16) and 248.20 ns (fast, bit 16), as in a run of the flow
LATCHES = [("slow", 16, "249.27", "5.50"), ("slow", 3, "249.84", "1.59"),
           ("fast", 16, "249.82", "1.62"), ("fast", 3, "249.95", "0.60")]


def latch_report(latches=LATCHES):
    return "".join(LATCH_PATH.format(corner=corner, bit=bit, most=most, actual=actual)
                   for corner, bit, most, actual in latches)


def lay_out(folder, lines, setup_ws, hold_ws, route=None, routed_hold_ws=0.15, latches=None):
    reports = folder / "reports"
    logs = folder / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "6_corners.rpt").write_text("\n".join(lines) + "\n")
    (reports / "6_latch_borrow.rpt").write_text(latch_report() if latches is None else latches)
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup_ws,
        "finish__timing__hold__ws": hold_ws,
    }))
    if route is None:
        route = {"detailedroute__route__drc_errors__iter:0": 59, "detailedroute__route__drc_errors": 0}
    (logs / "5_2_route.json").write_text(json.dumps(route))
    if routed_hold_ws is not None:
        (logs / "5_1_grt.json").write_text(json.dumps({"globalroute__timing__hold__ws": routed_hold_ws}))
    return reports, logs


def run(reports, logs):
    result = subprocess.run([sys.executable, str(SCRIPTS / "flow_figures.py"), str(reports), str(logs)],
                            capture_output=True, text=True, check=False)
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("flow: hold slack"):
            figures["hold_change"] = float(line.split("change ")[1].split()[0])
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result.returncode, figures, result.stderr


SLOW_FIRST = [
    "slow setup 8.8615 count[13]$_DFF_PN0_/RESET_B",
    "slow hold 0.5210 run$_DFF_NN0_/D",
    "fast setup 9.6946 count[13]$_DFF_PN0_/RESET_B",
    "fast hold 0.1353 run$_DFF_NN0_/D",
]


def test_known_run_gives_its_figures(tmp_path):
    code, figures, error = run(*lay_out(tmp_path, SLOW_FIRST, 8.86145, 0.135259))
    assert code == 0, error
    assert figures == {"route_violations": 0, "setup_slack_ns": 8.8615, "hold_slack_ns": 0.1353,
                       "hold_change": pytest.approx(-0.0147, abs=1e-4),
                       "latch_margin_ns": pytest.approx(243.77, abs=1e-6)}


def test_hold_gained_after_routing_is_positive(tmp_path):
    code, figures, error = run(*lay_out(tmp_path, SLOW_FIRST, 8.86145, 0.135259, routed_hold_ws=0.1053))
    assert code == 0, error
    assert figures["hold_change"] == pytest.approx(0.03, abs=1e-4)


def test_missing_global_route_metrics_fail(tmp_path):
    code, _, error = run(*lay_out(tmp_path, SLOW_FIRST, 8.86145, 0.135259, routed_hold_ws=None))
    assert code == 1
    assert "5_1_grt.json" in error


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_wins_in_either_order(tmp_path, order):
    # Setup is worst at fast and hold at slow, against the usual pattern
    lines = [
        "slow setup 4.2500 a/D",
        "slow hold -0.0300 b/D",
        "fast setup 2.1000 c/D",
        "fast hold 0.0600 d/D",
    ][::order]
    code, figures, error = run(*lay_out(tmp_path, lines, 2.1, -0.03))
    assert code == 0, error
    assert figures["setup_slack_ns"] == pytest.approx(2.1)
    assert figures["hold_slack_ns"] == pytest.approx(-0.03)


def test_worst_names_its_corner():
    slacks = {("slow", "setup"): 3.0, ("slow", "hold"): 0.2, ("fast", "setup"): 5.0, ("fast", "hold"): 0.1}
    assert worst_slacks(slacks) == {"setup": (3.0, "slow"), "hold": (0.1, "fast")}


def test_router_violations_are_counted(tmp_path):
    route = {"detailedroute__route__drc_errors": 3}
    code, figures, error = run(*lay_out(tmp_path, SLOW_FIRST, 8.8615, 0.1353, route))
    assert code == 0, error
    assert figures["route_violations"] == 3


@pytest.mark.parametrize("route", [
    {},
    {"detailedroute__route__drc_errors": "0"},
    {"detailedroute__route__drc_errors": 1.5},
    {"detailedroute__route__drc_errors": -1},
    [0],
])
def test_unreadable_router_count_fails(tmp_path, route):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(route))
    with pytest.raises(MeasurementError):
        route_violations(path)


@pytest.mark.parametrize("lines", [
    [],
    SLOW_FIRST[:3],
    SLOW_FIRST + ["fast hold 0.2000 e/D"],
    SLOW_FIRST + ["typical setup 1.0000 e/D"],
    [line.replace("0.5210", "nan") for line in SLOW_FIRST],
    [line.replace("0.5210", "0.52x") for line in SLOW_FIRST],
    [line.replace("slow hold", "slow removal") for line in SLOW_FIRST],
    [line.replace(" run$_DFF_NN0_/D", "") for line in SLOW_FIRST],
])
def test_garbled_corner_report_fails(tmp_path, lines):
    path = tmp_path / "6_corners.rpt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_corner_slacks(path, CORNERS)


def test_missing_corner_report_fails(tmp_path):
    reports, logs = lay_out(tmp_path, SLOW_FIRST, 8.8615, 0.1353)
    (reports / "6_corners.rpt").unlink()
    code, figures, error = run(reports, logs)
    assert code != 0
    assert figures == {}
    assert "6_corners.rpt" in error


def test_missing_route_metrics_fail(tmp_path):
    reports, logs = lay_out(tmp_path, SLOW_FIRST, 8.8615, 0.1353)
    (logs / "5_2_route.json").unlink()
    code, figures, _ = run(reports, logs)
    assert code != 0
    assert figures == {}


def test_report_that_disagrees_with_the_metrics_fails(tmp_path):
    # A corner report left from another run shows up against the final stage's metrics
    code, figures, error = run(*lay_out(tmp_path, SLOW_FIRST, 8.8615, 0.2706))
    assert code != 0
    assert figures == {}
    assert "hold" in error


def test_latch_margins_known_answer(tmp_path):
    path = tmp_path / "6_latch_borrow.rpt"
    path.write_text(latch_report())
    margins = read_latch_margins(path, CORNERS)
    assert margins == {
        "slow": {"output_latch[16].held_bit": pytest.approx(243.77), "output_latch[3].held_bit": pytest.approx(248.25)},
        "fast": {"output_latch[16].held_bit": pytest.approx(248.20), "output_latch[3].held_bit": pytest.approx(249.35)},
    }
    assert worst_latch_margin(margins) == (pytest.approx(243.77), "slow", "output_latch[16].held_bit")


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_latch_margin_worst_corner_in_either_order(tmp_path, order, worse):
    # The worse corner borrows 100 ns on bit 3, the other at most 2 ns
    latches = [(corner, bit, "249.00", "100.00" if (corner, bit) == (worse, 3) else "2.00")
               for corner in ("slow", "fast") for bit in (16, 3)][::order]
    code, figures, error = run(*lay_out(tmp_path, SLOW_FIRST, 8.86145, 0.135259, latches=latch_report(latches)))
    assert code == 0, error
    assert figures["latch_margin_ns"] == pytest.approx(149.0)


def test_missing_latch_report_fails(tmp_path):
    reports, logs = lay_out(tmp_path, SLOW_FIRST, 8.8615, 0.1353)
    (reports / "6_latch_borrow.rpt").unlink()
    code, figures, error = run(reports, logs)
    assert code != 0
    assert figures == {}
    assert "6_latch_borrow.rpt" in error


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    latch_report(LATCHES[:2]),
    latch_report(LATCHES[:3]),
    latch_report(LATCHES + [("fast", 3, "249.95", "0.60")]),
    latch_report(LATCHES + [("typical", 3, "249.95", "0.60")]),
    latch_report(LATCHES[:3] + [("fast", 4, "249.95", "0.60")]),
    latch_report(LATCHES).replace("actual time borrow                      5.50\n", ""),
    latch_report(LATCHES).replace("max time borrow                       249.82", "max time borrow  n/a"),
    latch_report(LATCHES).replace("249.27", "nan"),
    latch_report(LATCHES).replace("Corner: fast\n", "", 1),
    latch_report(LATCHES).replace("Endpoint: output_latch[3].held_bit\n", "", 1),
    "Warning: no paths\n" + latch_report(LATCHES),
    latch_report(LATCHES).replace("Time Borrowing Information", "Time Borrowing Information\nmax time borrow 1.00", 1),
])
def test_garbled_latch_report_fails(tmp_path, text):
    path = tmp_path / "6_latch_borrow.rpt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_latch_margins(path, CORNERS)
