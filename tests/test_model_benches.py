"""Model benches without sign-off"""

import os
import pathlib
import subprocess
import sys

import pytest

from extraction import decks, icarus
from measure.conversion import read_model_output

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "scripts"


@pytest.mark.parametrize("script", ["model_bench.py", "agreement_bench.py"])
def test_bench_fails_outside_signoff(tmp_path, script):
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPTS / script)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "SIGNOFF_HEADER" in result.stderr


def test_model_counts_its_known_answer(tmp_path, monkeypatch):
    # Default figures: 20 pF from 1.3 V to 0.8 V is 10 pC, so 100 nA gives 200 counts plus 2
    if "PDK_ROOT" not in os.environ:
        monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    monkeypatch.chdir(ROOT)
    image = icarus.compile_model(tmp_path)
    run = icarus.start(image, ["+points=2", "+first_a=1e-9", "+last_a=100e-9", "+conversions=2"], tmp_path)
    points, _ = read_model_output(icarus.finish(run, tmp_path / "sweep.log"))
    assert [count for _, count, _ in points] == [19902, 202]
    assert points[0][2] == pytest.approx(1.005e-9, rel=1e-6)

    # Twice the capacitance doubles the charge
    run = icarus.start(image, ["+points=1", "+first_a=100e-9", "+conversions=1", "+capacitance_f=40e-12"],
                       tmp_path)
    points, _ = read_model_output(icarus.finish(run, tmp_path / "double.log"))
    assert points[0][1] == 402

    # A recovery of one clock adds one count, and one that draws more takes one away
    for recovery_s, expected in (("500e-9", 203), ("-500e-9", 201)):
        run = icarus.start(image, ["+points=1", "+first_a=100e-9", "+conversions=2", f"+recovery_s={recovery_s}"],
                           tmp_path)
        points, _ = read_model_output(icarus.finish(run, tmp_path / "recovery.log"))
        assert points[0][1] == expected


@pytest.mark.parametrize("corner, judged", [("typical", True), ("slow", False)])
def test_agreement_bench_judges_10na_by_count_at_typical(monkeypatch, capsys, tmp_path, corner, judged):
    # stand-ins for the simulations: the model counts 205 and 2030, the transistors 205 and 2040
    import agreement_bench

    events = "cut: annotating control_logic.sdf\ncut: watching 28 nets from 1127.956 ns\n"
    release = 2.504475e-6
    runs = {}

    def fake_deck(name, text, folder, names, with_log=False):
        runs[name] = text
        count = 205 if "iana=1e-07" in text else 2040
        found = {"release_s": release, "assertion_s": release + (count - 1) * 500e-9, "count_word": float(count)}
        return found, events

    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setattr(agreement_bench, "corner_paths", lambda: ("/h.spice", "/n.spice", tmp_path))
    monkeypatch.setattr(agreement_bench, "extract", lambda: {})
    monkeypatch.setattr(agreement_bench, "print_parameters", lambda parameters: None)
    monkeypatch.setattr(agreement_bench, "model_counts",
                        lambda parameters, folder, currents: [205, 2030][:len(currents)])
    monkeypatch.setattr(agreement_bench, "run_deck", fake_deck)
    assert agreement_bench.main() == 0
    output = capsys.readouterr().out

    assert "error_pct = 0\n" in output
    assert "unknown_events = 0\n" in output
    if judged:
        assert sorted(runs) == ["channel_100na", "channel_10na"]
        assert "error_10na_pct = 0.492611\n" in output
        assert "transistor_count_10na = 2040\n" in output
        assert "edge_count_10na = 2040\n" in output
        # the 10 nA run stops 2,303 clocks after the release at the latest
        assert "let stop_time = 0.00115263\n" in runs["channel_10na"]
    else:
        assert sorted(runs) == ["channel_100na"]
        assert "10na" not in output
