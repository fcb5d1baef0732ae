"""Block decks of the model extraction"""

import pathlib
import subprocess
import sys

import pytest

from extraction.runner import DECKS, block_deck, fill_deck
from measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
PATHS = {"header": "/h.spice", "netlist": "/n.spice", "fixture": "/f.spice"}
VALUES = {
    "z_node": dict(levels="0.8 1.3", probe_hz="100000", wire_f="1.6e-14", data="/z.dat", **PATHS),
    "transfer": dict(z_v=1.05, points=11, data="/t.dat", **PATHS),
    "reset": dict(current_a="1e-07", pull_a="1e-05", pull_s="1.1e-06", pull_length_s="1e-06",
                  first_open_s="1e-06", first_open_edge_s="1.001e-06", close_s="3e-06",
                  close_edge_s="3.001e-06", open_s="3.5e-06", open_edge_s="3.501e-06",
                  early_s="1e-06", late_s="1.1e-05", wire_f="1.6e-14", stop_s="1.47e-05", **PATHS),
    "comparator": dict(ramp_high=0.83, ramp_low=0.77, ramp_start_s="2e-06", ramp_end_s="5.2e-05",
                       stop_s="5.4e-05", header="/h.spice", netlist="/n.spice"),
}


def test_every_block_deck_has_its_values():
    assert sorted(path.stem for path in DECKS.glob("*.spice")) == sorted(VALUES)


@pytest.mark.parametrize("name", sorted(VALUES))
def test_block_deck_fills_completely(name):
    text = block_deck(name, VALUES[name])
    lines = text.splitlines()
    assert not lines[0].startswith((".", "*"))
    assert ".include /h.spice" in lines and ".include /n.spice" in lines
    assert ".option num_threads=1" in lines and "set num_threads=1" in lines
    assert "${" not in text
    assert lines[-1] == ".end"


def test_known_deck_comes_out_as_expected():
    text = block_deck("comparator", VALUES["comparator"])
    assert "VRAMP ramp_source 0 pwl(0 0.83 2e-06 0.83 5.2e-05 0.77)\n" in text
    assert "tran 5n 5.4e-05\n" in text
    assert "VSUPPLY supply 0 {vdd}\n" in text

    text = block_deck("reset", VALUES["reset"])
    assert ("VOPEN open_source 0 pwl(0 0 1e-06 0 1.001e-06 {vdd} 3e-06 {vdd} 3.001e-06 0 3.5e-06 0 "
            "3.501e-06 {vdd})\n") in text
    assert "meas tran z_pulled find v(z) at=3e-06\n" in text
    assert "let late_time = open_time + 1.1e-05\n" in text


def test_fill_replaces_each_field(tmp_path):
    deck = tmp_path / "small.spice"
    deck.write_text("Small\n.include ${header}\nV1 a 0 {vdd}\nR1 a 0 ${r}\n.control\nlet x = ${r} * 2\n"
                    "echo $&x $level\n.endc\n.end\n")
    assert fill_deck(deck, {"header": "/h.spice", "r": "1k"}) == (
        "Small\n.include /h.spice\nV1 a 0 {vdd}\nR1 a 0 1k\n.control\nlet x = 1k * 2\n"
        "echo $&x $level\n.endc\n.end\n")


def test_missing_value_fails():
    values = dict(VALUES["reset"])
    del values["current_a"]
    with pytest.raises(MeasurementError, match="current_a"):
        block_deck("reset", values)


def test_value_without_field_fails():
    # The comparator deck has no fixture, and a stray value is a caller's mistake
    with pytest.raises(MeasurementError, match="fixture"):
        block_deck("comparator", dict(VALUES["comparator"], fixture="/f.spice"))


@pytest.mark.parametrize("field", ["${ r}", "${r", "${}", "${r-1}"])
def test_garbled_field_fails(tmp_path, field):
    deck = tmp_path / "garbled.spice"
    deck.write_text(f"Garbled\nR1 a 0 {field}\n.end\n")
    with pytest.raises(MeasurementError):
        fill_deck(deck, {})


def test_missing_deck_fails():
    with pytest.raises(MeasurementError, match="nodeck"):
        block_deck("nodeck", {})


def test_deck_is_filled_by_hand(tmp_path):
    arguments = [f"{name}={value}" for name, value in VALUES["comparator"].items()]
    command = [sys.executable, "-m", "extraction.runner", str(DECKS / "comparator.spice")]
    print("running the filler by hand on the comparator deck")
    result = subprocess.run(command + arguments, cwd=ROOT / "scripts", capture_output=True, text=True,
                            check=False)
    assert result.returncode == 0, result.stderr
    assert result.stdout == block_deck("comparator", VALUES["comparator"])

    result = subprocess.run(command + arguments[1:], cwd=ROOT / "scripts", capture_output=True, text=True,
                            check=False)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "ramp_high" in result.stderr
