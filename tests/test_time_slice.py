"""Slices of a whole-channel deck"""

import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "time_slice.py"
SPEC = importlib.util.spec_from_file_location("time_slice", SCRIPT)
time_slice = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(time_slice)

DECK = """* bench
.option klu
vclk clk 0 pulse(0 1.8 250n 5n 5n 245n 500n)
.control
set num_threads=1
save v(z)
tran 20n 125u 0 100n
meas tran z_low min v(z)
echo "z_low_v = $&z_low"
.endc
.end
"""

LOG = """Total analysis time (seconds) = 52.5
Transient analysis time = 48.25
Total iterations = 9710
Transient iterations = 9524
Transient timepoints = 2440
Accepted timepoints = 1825
Rejected timepoints = 615
Transient iterations for the last time point = 0
"""


def test_slice_cuts_the_stop_and_keeps_the_rest_of_the_tran_line():
    text = time_slice.slice_deck(DECK, 20e-6)
    assert "tran 20n 2e-05 0 100n\nrusage all\n.endc" in text
    assert "meas tran" not in text and "echo" not in text
    assert "save v(z)" in text and ".option klu" in text and text.endswith(".end\n")


def test_sourced_script_takes_the_place_of_its_source_line(tmp_path):
    script = tmp_path / "run.control"
    script.write_text("*ng_script\n* run\ntran 20n $&stop_time\nmeas tran z_low min v(z)\n")
    deck = DECK.replace("tran 20n 125u 0 100n\nmeas tran z_low min v(z)\n", f"let stop_time = 125u\nsource {script}\n")
    text = time_slice.expand_sources(deck)
    assert "source" not in text and "*ng_script" not in text
    assert "let stop_time = 125u\n* run\ntran 20n $&stop_time\nmeas tran z_low min v(z)\necho" in text
    assert "tran 20n 2e-05\nrusage all\n.endc" in time_slice.slice_deck(text, 20e-6)


def test_missing_or_unmarked_sourced_script_fails(tmp_path):
    deck = DECK.replace("tran 20n 125u 0 100n\n", f"source {tmp_path / 'none.control'}\n")
    with pytest.raises(time_slice.SliceError, match="cannot read"):
        time_slice.expand_sources(deck)
    (tmp_path / "none.control").write_text("tran 20n 1u\n")
    with pytest.raises(time_slice.SliceError, match="ng_script"):
        time_slice.expand_sources(deck)


def test_slice_refuses_a_deck_without_a_transient():
    with pytest.raises(time_slice.SliceError):
        time_slice.slice_deck(DECK.replace("tran 20n 125u 0 100n", "op"), 20e-6)


def test_slice_refuses_a_tran_line_without_a_stop():
    with pytest.raises(time_slice.SliceError):
        time_slice.slice_deck(DECK.replace("tran 20n 125u 0 100n", "tran 20n"), 20e-6)


def test_slice_refuses_two_transients():
    deck = DECK.replace("save v(z)", "tran 1n 1u\nsave v(z)")
    with pytest.raises(time_slice.SliceError):
        time_slice.slice_deck(deck, 20e-6)


def test_a_tran_line_outside_the_control_block_is_left_alone():
    deck = DECK.replace(".option klu", ".option klu\n* tran 1n 1u in a comment")
    assert "* tran 1n 1u in a comment" in time_slice.slice_deck(deck, 20e-6)


def test_statistics_are_read_once_each():
    found = time_slice.read_statistics(LOG)
    assert found["analysis_s"] == 52.5 and found["transient_s"] == 48.25
    assert found["transient_iterations"] == 9524 and found["rejected"] == 615


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("Rejected timepoints = 615\n", ""),
    LOG + "Total iterations = 10\n",
    LOG.replace("= 9710", "= lots"),
])
def test_missing_repeated_or_garbled_statistics_fail(log):
    with pytest.raises(time_slice.SliceError):
        time_slice.read_statistics(log)


def test_cost_of_a_clock_is_the_difference_over_the_clocks_between():
    short = {"cpu_s": 10.0}
    long = {"cpu_s": 40.0}
    assert time_slice.per_clock(short, long, 5e-6, 20e-6) == pytest.approx(1.0)
    with pytest.raises(time_slice.SliceError):
        time_slice.per_clock(short, long, 20e-6, 20e-6)
