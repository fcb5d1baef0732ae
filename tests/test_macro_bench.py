"""Extracted macro against the schematic, and the reset case's deck"""

import pytest

import fidelity_bench
import macro_bench
import reset_case
from extraction.runner import fill_deck
from measure import MeasurementError
from measure.cli import guarded
from measure.fidelity import steps, worst

NETLIST = """* The cells of bench macro_reset
* channel, extracted by Magic
.SUBCKT channel VDD VSS Z
+ RST_B
X0 Z RST_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
C0 Z VSS 1f
.ends
* core
.subckt core VDD VSS Z
R0 Z VSS 1k
.ends core
"""

# Z ramps 1 mV a ns and steps by 2 mV at 10 ns; RST_B rises through 0.9 V at 10 ns
TIME = [0.0, 5e-9, 9e-9, 10e-9, 11e-9, 20e-9, 30e-9]
RAMP = [1e-3 * 1e9 * moment for moment in TIME]
Z = [value + (2e-3 if moment > 10e-9 else 0.0) for moment, value in zip(TIME, RAMP)]
RST_B = [0.0, 0.0, 0.0, 0.9, 1.8, 1.8, 1.8]


def run(z, rst_b=RST_B, clock=None):
    waves = {"xchannel.z": (TIME, z), "xchannel.rst_b": (TIME, rst_b)}
    waves["xchannel.compare_clk"] = (TIME, clock or [0.0] * len(TIME))
    return waves


def test_split_takes_the_named_subcircuit_out():
    channel, rest = macro_bench.split_netlist(NETLIST, "channel")
    assert channel.startswith(".SUBCKT channel") and channel.rstrip().endswith(".ends")
    assert "+ RST_B" in channel and "C0 Z VSS 1f" in channel
    assert "channel" not in rest.replace("* channel, extracted by Magic", "")
    assert ".subckt core" in rest and rest.startswith("* The cells")
    assert len(channel.splitlines()) + len(rest.splitlines()) == len(NETLIST.splitlines())


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("channel VDD", "macro VDD"), "defines channel 0 times"),
    (NETLIST + NETLIST, "defines channel 2 times"),
    (NETLIST.replace(".ends core\n", ""), "core has no .ends"),
    (NETLIST.replace(".ends\n", "", 1), "opens inside channel"),
    (".ends\n" + NETLIST, "closes no subcircuit"),
])
def test_split_fails_on_a_missing_repeated_or_unclosed_subcircuit(text, message):
    with pytest.raises(MeasurementError, match=message):
        macro_bench.split_netlist(text, "channel")


def test_step_brackets_the_edge():
    assert steps(TIME, Z, [10e-9], 1e-9, 1e-9) == pytest.approx([4e-3])
    assert steps(TIME, Z, [10e-9], 5e-9, 10e-9) == pytest.approx([17e-3])
    assert steps(TIME, RAMP, [10e-9, 20e-9], 1e-9, 1e-9) == pytest.approx([2e-3, 2e-3])


def test_step_fails_outside_the_run_or_without_a_bracket():
    with pytest.raises(MeasurementError, match="outside the run"):
        steps(TIME, Z, [25e-9], 1e-9, 10e-9)
    with pytest.raises(MeasurementError, match="do not bracket"):
        steps(TIME, Z, [10e-9], 0.0, 1e-9)
    with pytest.raises(MeasurementError, match="does not rise"):
        steps([0.0, 0.0, 1.0], [0.0, 1.0, 2.0], [0.5], 0.1, 0.1)


def test_share_is_the_second_run_less_the_first():
    pairs = macro_bench.paired_edges("RST_B", run(RAMP), run(Z), "xchannel.rst_b", 0.9, "rise")
    assert pairs == [(pytest.approx(10e-9), pytest.approx(10e-9), "rise")]
    assert macro_bench.step_shares(run(RAMP), run(Z), pairs) == pytest.approx([2e-3])
    assert macro_bench.step_shares(run(Z), run(RAMP), pairs) == pytest.approx([-2e-3])


def test_worst_share_by_magnitude_in_either_order():
    assert worst([0.1e-3, -0.5e-3, 0.3e-3]) == pytest.approx(0.5e-3)
    assert worst([0.3e-3, -0.5e-3, 0.1e-3][::-1]) == pytest.approx(0.5e-3)
    assert worst([-0.2e-3, 0.6e-3]) == pytest.approx(worst([0.6e-3, -0.2e-3]))


def test_pairing_fails_on_unequal_edges():
    late = [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    with pytest.raises(MeasurementError, match="RST_B: the runs have 1 and 0 edges"):
        macro_bench.paired_edges("RST_B", run(Z), run(Z, late), "xchannel.rst_b", 0.9)
    falling = [1.8, 1.8, 1.8, 0.9, 0.0, 0.0, 0.0]
    with pytest.raises(MeasurementError, match="rise in one run and a fall"):
        macro_bench.paired_edges("RST_B", run(Z), run(Z, falling), "xchannel.rst_b", 0.9)
    with pytest.raises(MeasurementError, match="RST_B: neither run has an edge"):
        macro_bench.paired_edges("RST_B", run(Z, falling), run(Z, falling), "xchannel.rst_b", 0.9, "rise")


def test_clock_edge_at_a_switch_edge_is_left_out():
    before, after = macro_bench.STEP_BEFORE_S, macro_bench.STEP_AFTER_S
    assert macro_bench.clear_of(100e-9, [100e-9 + after + 1e-9, 100e-9 - before - 1e-9])
    assert not macro_bench.clear_of(100e-9, [100e-9 + after / 2])
    assert not macro_bench.clear_of(100e-9, [100e-9 - before / 2])
    assert macro_bench.clear_of(100e-9, [])


@pytest.mark.parametrize("bench", [macro_bench, fidelity_bench], ids=lambda bench: bench.__name__)
def test_bench_fails_outside_signoff(bench, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_HEADER is not set"):
        bench.main()
    assert "=" not in capsys.readouterr().out


def test_guard_turns_a_failed_measurement_into_status_one(capsys):
    def broken():
        raise MeasurementError("no data")
    assert guarded("bench.py", broken) == 1
    assert guarded("bench.py", lambda: 0) == 0
    assert "bench.py: no data" in capsys.readouterr().err


def test_deck_fills_every_field(tmp_path):
    text = reset_case.deck("macro", ["xchannel.z", "clk"], tmp_path / "header.spice", tmp_path / "blocks.spice",
                           tmp_path / "macro.spice", "channel", tmp_path / "macro.dat", 4.6e-6)
    assert "${" not in text
    assert text.startswith("oripstat channel, one decision and one reset (macro)\n")
    assert f".include {tmp_path / 'macro.spice'}\n" in text
    assert "tran 20n 4.6e-06\n" in text
    assert f"wrdata {tmp_path / 'macro.dat'} v(xchannel.z) v(clk)\n" in text
    assert "vclk clk_source 0 pulse(0 {vdd} 250n 5n 5n 245n 500n)" in text


def test_filling_fails_on_a_missing_or_unused_value(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("title\n.include ${header}\nvvdd vdd 0 {vdd}\n.tran ${step} 1u\n")
    assert fill_deck(deck, {"header": "h.spice", "step": "1n"}) == "title\n.include h.spice\nvvdd vdd 0 {vdd}\n.tran 1n 1u\n"
    with pytest.raises(MeasurementError, match="no value for step"):
        fill_deck(deck, {"header": "h.spice"})
    with pytest.raises(MeasurementError, match="no field for stop"):
        fill_deck(deck, {"header": "h.spice", "step": "1n", "stop": "1u"})
    deck.write_text("title\n.include ${header\n")
    with pytest.raises(MeasurementError, match="unreadable field"):
        fill_deck(deck, {})
    with pytest.raises(MeasurementError, match="cannot read"):
        fill_deck(tmp_path / "none.spice", {})


def test_decision_clock_counts_from_the_opening():
    assert reset_case.decision_clock({"release_s": 2.5043e-6, "first_reset_s": 3.5042e-6}) == 2
    assert reset_case.decision_clock({"release_s": 2.5058e-6, "first_reset_s": 3.0055e-6}) == 1
