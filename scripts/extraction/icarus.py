"""Icarus runs of the model"""

import os
import pathlib
import subprocess

from measure import MeasurementError

from .runner import ROOT

SOURCES = ("model/conversion_bench.sv", "rtl/control.sv", "model/analog.sv")


def compile_model(folder):
    """Build the conversion bench with the control and the kit's cell models."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise MeasurementError("PDK_ROOT is not set")
    cells = pathlib.Path(kit) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "conversion_bench.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-I", str(cells),
               "-s", "conversion_bench", "-o", str(image)]
    command += [str(ROOT / source) for source in SOURCES]
    command += [str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v")]
    print("model: compiling the conversion bench", flush=True)
    _call(command, folder, "iverilog")
    return image


def start(image, arguments, folder):
    """Start vvp on the bench and return the process, to be finished with finish()."""
    print(f"model: vvp {' '.join(arguments)}", flush=True)
    try:
        return subprocess.Popen(["vvp", "-n", str(image)] + arguments, cwd=folder, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except FileNotFoundError as error:
        raise MeasurementError(f"cannot start vvp: {error}") from error


def finish(process, log_path):
    output, _ = process.communicate()
    log_path.write_text(output)
    if process.returncode != 0:
        raise MeasurementError(f"vvp exited with status {process.returncode}, see {log_path}")
    return output


def _call(command, folder, name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, check=False)
    except FileNotFoundError as error:
        raise MeasurementError(f"cannot start {name}: {error}") from error
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"{name} exited with status {result.returncode}: {result.stderr.strip()}")
