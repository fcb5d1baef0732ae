"""Coupling from Z to the logic"""

import os
import pathlib
import subprocess
import sys

import pytest

from measure import MeasurementError
from measure.coupling import read_netlist, sum_coupling
from measure.spice import number
from z_coupling import LOGIC

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "z_coupling.py"

KNOWN = """\
* channel, extracted
.include cells.spice
.subckt channel VDD VSS CLK rst_b
+ xcontrol__12_
C1 z CLK 1.5f
Cw2 xcontrol__12_ Z 2e-16
C3 z VSS 0.3f
C4 x rst_b 1f
.ends channel
.subckt other z CLK
C9 z CLK 5p
.ends other
"""


def netlist(body, ports="VDD VSS CLK rst_b"):
    return f".subckt channel {ports}\n{body}\nCw99 xcontrol__1_ VSS 1f\n.ends channel\n"


def coupling(text, logic=("CLK", "rst_b")):
    return sum_coupling(text, "channel", "z", logic, "xcontrol_")


def test_known_answer():
    total, by_net = coupling(KNOWN)
    assert total == pytest.approx(1.7e-15, rel=1e-9)
    assert by_net == pytest.approx({"CLK": 1.5e-15, "xcontrol__12_": 2e-16}, rel=1e-9)


@pytest.mark.parametrize("line", ["C1 z CLK 1f", "C1 CLK z 1f", "C1 Z clk 1e-15", "C1 clk Z c=1f"])
def test_node_order_and_case_agree(line):
    total, _ = coupling(netlist(line))
    assert total == pytest.approx(1e-15, rel=1e-9)


def test_supplies_and_other_nets_are_left_out():
    body = "\n".join([
        "C1 z VSS 1f",
        "C2 z z 1f",
        "C3 z xcontrol_VPWR 1f",
        "C4 xcontrol/VGND z 1f",
        "C5 CLK rst_b 1f",
        "C6 z xcontrol/_7_ 1a",
    ])
    total, by_net = coupling(netlist(body))
    assert total == pytest.approx(1e-18, rel=1e-9)
    assert list(by_net) == ["xcontrol/_7_"]


@pytest.mark.parametrize("text, value", [
    ("1.5f", 1.5e-15), ("1.5fF", 1.5e-15), ("1.5F", 1.5e-15), ("0.0015p", 1.5e-15),
    ("1.5e-3P", 1.5e-15), ("2meg", 2e6), ("2m", 2e-3), ("3u", 3e-6), ("4n", 4e-9), ("5a", 5e-18),
    ("2k", 2e3), (".5", 0.5),
])
def test_spice_numbers(text, value):
    assert number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    (netlist("C1 z CLK 1f", ports="VDD VSS CLK"), "rst_b"),
    (KNOWN.replace("subckt channel", "subckt core").replace("ends channel", "ends core"), "no subcircuit channel"),
    (netlist("C1 x CLK 1f"), "z is on no element"),
    (netlist("C1 z CLK abc"), "'abc' is not a SPICE number"),
    (netlist("C1 z CLK"), "has no value"),
    (netlist("C1 z CLK {2*cw}"), "is not a SPICE number"),
    (netlist("C1 z CLK 1f m=2"), "multiplier"),
    (".subckt channel VDD VSS CLK rst_b\nR1 z CLK 1k\n.ends channel\n", "holds no capacitor"),
    (netlist("C1 z CLK 1f").replace(".ends channel", ""), "before its .ends"),
])
def test_refuses(text, message):
    with pytest.raises(MeasurementError, match=message):
        coupling(text)


def test_refuses_a_netlist_without_the_control():
    text = ".subckt channel VDD VSS CLK rst_b\nC1 z CLK 1f\nC2 xcontrol_VPWR z 1f\n.ends channel\n"
    with pytest.raises(MeasurementError, match="no net of the instance xcontrol_"):
        coupling(text)


def test_refuses_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_netlist(tmp_path / "absent.spice")


def run(environment, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=environment,
                          capture_output=True, text=True, check=False)


def test_script_prints_the_sum(tmp_path):
    path = tmp_path / "channel.spice"
    path.write_text(KNOWN.replace("+ xcontrol__12_", f"+ xcontrol__12_ {LOGIC}"))
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = run({**environment, "SIGNOFF_NETLIST": str(path), "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    figures = [line for line in result.stdout.splitlines() if "=" in line]
    assert figures == ["z_coupling_ff = 1.700"]
    assert "CLK 1.500 fF" in result.stdout


def test_script_fails_outside_signoff():
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = run(environment)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "SIGNOFF_NETLIST" in result.stderr
