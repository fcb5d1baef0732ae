"""Filling of bench decks"""

import pathlib

import pytest

from extraction import decks
from extraction.filling import fill_deck
from measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent

DECK = """title
.include ${header}
xcell we 0 randles iana=${current_a}
.control
let stop_time = ${stop_s}
meas tran half_level when v(valid)=$&half rise=1
echo "count = $&count"
.endc
"""

VALUES = {"header": "/h.spice", "current_a": "1e-08", "stop_s": "0.001"}


@pytest.fixture
def deck(tmp_path):
    path = tmp_path / "deck.spice"
    path.write_text(DECK)
    return path


def test_fill_deck_replaces_every_field(deck):
    text = fill_deck(deck, VALUES)
    assert ".include /h.spice\n" in text
    assert "iana=1e-08\n" in text
    assert "let stop_time = 0.001\n" in text
    assert "$&half" in text and "$&count" in text


def test_fill_deck_refuses_a_missing_value(deck):
    with pytest.raises(MeasurementError, match="no value for stop_s"):
        fill_deck(deck, {"header": "/h.spice", "current_a": "1e-08"})


def test_fill_deck_refuses_an_unused_value(deck):
    with pytest.raises(MeasurementError, match="no field for current$"):
        fill_deck(deck, dict(VALUES, current="1"))


def test_fill_deck_refuses_a_garbled_field_or_a_missing_deck(tmp_path, deck):
    deck.write_text(DECK + "let broken = ${stop s}\n")
    with pytest.raises(MeasurementError, match="unreadable field"):
        fill_deck(deck, VALUES)
    with pytest.raises(MeasurementError, match="cannot read"):
        fill_deck(tmp_path / "none.spice", VALUES)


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
