"""Results of the logic bench"""

import pytest

import logic_bench
from measure import MeasurementError

LOG = """case steady: 1, 10 and 100 nA, three conversions each after RESET_N
1 nA: conversion 1 count 19902 ovf 0 ovr 0 (expected 19902)
1 nA: conversion 2 count 19901 ovf 0 ovr 0 (expected 19902)
case stall: 100 nA stops in the third conversion
stall, before: conversion 1 count 202 ovf 0 ovr 0 (expected 202)
stall: count 32767 ovf 1 ovr 0, 16.343 ms after the stop
stall, next: conversion 1 count 32767 ovf 1 ovr 0 (expected 32767)
FAIL at 3.000 us: stall: count 40 ovf 0 ovr 1, expected 32767 with OVF
failures = 1
"""


def test_results_of_one_case():
    assert logic_bench.case_results(LOG, "1 nA") == [(19902, False), (19901, False)]
    assert logic_bench.case_results(LOG, "stall") == [(32767, True)]
    assert logic_bench.case_results(LOG, "stall, next") == [(32767, True)]


def test_highest_result_in_either_order():
    swapped = LOG.replace("conversion 1 count 19902", "conversion 1 count 19901", 1)
    swapped = swapped.replace("conversion 2 count 19901", "conversion 2 count 19902", 1)
    assert logic_bench.highest_result(LOG, "1 nA") == (19902, False)
    assert logic_bench.highest_result(swapped, "1 nA") == (19902, False)


def test_missing_case_fails():
    with pytest.raises(MeasurementError, match="no result"):
        logic_bench.case_results(LOG, "10 nA")


@pytest.mark.parametrize("line", ["stall: count 327x7 ovf 1 ovr 0", "stall: count 32767 ovf x ovr 0",
                                  "stall: count 32767"])
def test_garbled_result_fails(line):
    with pytest.raises(MeasurementError, match="garbled"):
        logic_bench.case_results(LOG.replace("stall: count 32767 ovf 1 ovr 0", line), "stall")


def test_missing_routed_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "logic"))
    assert logic_bench.main(["logic"]) == 1
    captured = capsys.readouterr()
    assert "6_final.v is missing" in captured.err
    assert "failures =" not in captured.out
