"""Flow figures from the corner report and metrics"""

import json
import pathlib
import subprocess
import sys

import pytest

from measure import MeasurementError
from measure.flow import read_corner_slacks, route_violations, worst_slacks

SCRIPTS = pathlib.Path(__file__).resolve().parent.parent / "scripts"
CORNERS = ("slow", "fast")


def lay_out(folder, lines, setup_ws, hold_ws, route=None, routed_hold_ws=0.15):
    reports = folder / "reports"
    logs = folder / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "6_corners.rpt").write_text("\n".join(lines) + "\n")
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
                       "hold_change": pytest.approx(-0.0147, abs=1e-4)}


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
