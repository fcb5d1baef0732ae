"""Comparison of the whole and the cut control"""

import pytest

import fidelity_bench
from measure import MeasurementError
from measure.fidelity import (crossings, edge_differences, mismatches, read_cut_nets, sample_times,
                              value_at, worst)

LISTING = """# direction and node of each cut net
into_logic _000_
into_logic CLK
out_of_logic run
out_of_logic COUNT_0
"""

# a clock of period 4 between 0 and 2, its edges through 1 at 1.5 (rise) and 3.5 (fall)
CLOCK = ([0.0, 1.0, 2.0, 3.0, 4.0, 5.0], [0.0, 0.0, 2.0, 2.0, 0.0, 0.0])


def test_listing_reads_direction_and_node():
    assert read_cut_nets(LISTING) == [("into_logic", "_000_"), ("into_logic", "CLK"),
                                      ("out_of_logic", "run"), ("out_of_logic", "COUNT_0")]


@pytest.mark.parametrize("line", ["into_logic", "inward _000_", "into_logic _000_ extra",
                                  "out_of_logic v(run)"])
def test_garbled_listing_fails(line):
    with pytest.raises(MeasurementError, match="garbled"):
        read_cut_nets(LISTING.replace("into_logic _000_", line))


def test_empty_or_repeated_listing_fails():
    with pytest.raises(MeasurementError, match="no net"):
        read_cut_nets("# nothing\n")
    with pytest.raises(MeasurementError, match="more than once"):
        read_cut_nets(LISTING + "into_logic run\n")


def test_crossings_at_the_level_with_their_direction():
    assert crossings(*CLOCK, 1.0) == [(1.5, "rise"), (3.5, "fall")]
    assert crossings(*CLOCK, 0.5) == [(1.25, "rise"), (3.75, "fall")]


def test_value_between_points():
    assert value_at(*CLOCK, 1.25) == pytest.approx(0.5)
    assert value_at(*CLOCK, 3.75) == pytest.approx(0.5)
    assert value_at(*CLOCK, 2.0) == 2.0


def test_samples_follow_each_edge_from_start():
    assert sample_times(*CLOCK, 1.0, 0.0, 5.0, 0.25) == [1.75, 3.75]
    assert sample_times(*CLOCK, 1.0, 2.0, 5.0, 0.25) == [3.75]
    assert sample_times(*CLOCK, 1.0, 0.0, 3.0, 0.25) == [1.75]
    with pytest.raises(MeasurementError, match="no clock edge"):
        sample_times(*CLOCK, 1.0, 4.0, 5.0, 0.25)
    with pytest.raises(MeasurementError, match="does not follow"):
        sample_times(*CLOCK, 1.0, 0.0, 5.0, 0.0)


def test_mismatch_where_one_run_rises_later():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    early = {"run": (time, [0.0, 0.0, 2.0, 2.0, 2.0]), "clk": CLOCK}
    late = {"run": (time, [0.0, 0.0, 0.0, 2.0, 2.0]), "clk": CLOCK}
    assert mismatches(early, late, ["run"], [1.2, 2.5, 3.5], 1.0) == [("run", 2.5, True, False)]
    assert mismatches(late, early, ["run"], [1.2, 2.5, 3.5], 1.0) == [("run", 2.5, False, True)]
    assert mismatches(early, early, ["run", "clk"], [1.2, 2.5, 3.5], 1.0) == []


def test_mismatch_fails_on_a_missing_waveform_or_sample():
    with pytest.raises(MeasurementError, match="no waveform of done"):
        mismatches({"clk": CLOCK}, {"clk": CLOCK}, ["done"], [1.0], 1.0)
    with pytest.raises(MeasurementError, match="outside the run"):
        mismatches({"clk": CLOCK}, {"clk": CLOCK}, ["clk"], [6.0], 1.0)
    with pytest.raises(MeasurementError, match="does not rise"):
        mismatches({"clk": ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0])}, {"clk": CLOCK}, ["clk"], [0.5], 1.0)


def test_edge_differences_in_order():
    whole = [(2.5e-6, "rise"), (3.5e-6, "fall"), (4.0e-6, "rise")]
    cut = [(2.501e-6, "rise"), (3.4985e-6, "fall"), (4.0005e-6, "rise")]
    assert edge_differences(whole, cut) == pytest.approx([1e-9, -1.5e-9, 0.5e-9], abs=1e-15)
    assert edge_differences(cut, whole) == pytest.approx([-1e-9, 1.5e-9, -0.5e-9], abs=1e-15)


def test_worst_is_the_largest_magnitude_in_either_order():
    assert worst([1e-9, -1.5e-9]) == pytest.approx(1.5e-9)
    assert worst([-1.5e-9, 1e-9]) == pytest.approx(1.5e-9)
    assert worst([2e-9, -1e-9]) == pytest.approx(2e-9)
    with pytest.raises(MeasurementError):
        worst([])


def test_unpaired_or_swapped_edges_fail():
    whole = [(2.5e-6, "rise"), (3.5e-6, "fall")]
    with pytest.raises(MeasurementError, match="2 and 1 edges"):
        edge_differences(whole, whole[:1])
    with pytest.raises(MeasurementError, match="rise in one run and a fall"):
        edge_differences(whole, [(2.5e-6, "fall"), (3.5e-6, "rise")])
    with pytest.raises(MeasurementError, match="neither run"):
        edge_differences([], [])


def test_control_nets_map_to_deck_nodes():
    assert fidelity_bench.deck_node("COUNT_3") == "count_3"
    assert fidelity_bench.deck_node("RST_B") == "xchannel.rst_b"
    assert fidelity_bench.deck_node("_035_") == "xchannel.xcontrol._035_"


def test_listing_sits_beside_the_included_cut(tmp_path):
    corner = tmp_path / "cut" / "typical"
    corner.mkdir(parents=True)
    (corner / "control_cut.spice").write_text("* cut\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'.include "{corner / "control_cut.spice"}"\n')
    with pytest.raises(MeasurementError, match="does not exist"):
        fidelity_bench.cut_listing(netlist)
    (tmp_path / "cut" / "cut_nets.txt").write_text(LISTING)
    assert len(fidelity_bench.cut_listing(netlist)) == 4
    netlist.write_text("* no cut\n")
    with pytest.raises(MeasurementError, match="0 control_cut"):
        fidelity_bench.cut_listing(netlist)

