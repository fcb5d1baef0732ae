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


def test_decks_take_every_field():
    paths = {"header": "/h.spice", "netlist": "/n.spice", "fixture": "/f.spice"}
    texts = [
        decks.CHANNEL.format(current_a="1e-07", stop_s="0.0001275", channel="/c.spice", **paths),
    ]
    for text in texts:
        assert "num_threads=1" in text
        assert ".include /h.spice" in text and ".include /n.spice" in text
        assert "{" not in text.replace("{vdd}", "").replace("{vz}", "").replace("{analyte}", "")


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
