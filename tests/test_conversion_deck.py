"""Conversion deck of the agreement bench"""

import pathlib

from extraction import decks
from extraction.runner import fill_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_channel_deck_takes_the_agreement_values():
    # the agreement bench's own names fill the deck and leave only ngspice's variables
    values = {"header": "/h.spice", "netlist": "/n.spice", "fixture": "/f.spice", "channel": "/c.spice",
              "first_conversion": "/project/bench/first_conversion.control", "current_a": "1e-08",
              "stop_s": "0.0010445"}
    text = fill_deck(ROOT / "bench" / decks.CHANNEL, values)
    assert text.splitlines()[0].startswith("oripstat channel")
    assert ".include /h.spice\n.include /n.spice\n.include /f.spice\n.include /c.spice\n" in text
    assert "source /project/bench/first_conversion.control\n" in text
    assert "iana=1e-08\n" in text and "let stop_time = 0.0010445\n" in text
    assert "num_threads=1" in text
    assert "$" not in text.replace("$&", "")


def test_first_conversion_is_an_ngspice_script():
    # ngspice runs a sourced file as commands only when its first line says so
    text = (ROOT / "bench" / "first_conversion.control").read_text()
    assert text.splitlines()[0] == "*ng_script"
    assert "tran 20n $&stop_time" in text
    assert "source $ROOT/bench/first_conversion.control" in (ROOT / "bench" / "channel.spice").read_text()
