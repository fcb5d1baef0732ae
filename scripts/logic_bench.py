#!/usr/bin/env python3
"""Icarus benches of the conversion control"""

import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from measure import MeasurementError  # noqa: E402
from measure.simlog import read_figure  # noqa: E402

CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
LIBRARY = [str(CELLS / "primitives.v"), str(CELLS / "sky130_fd_sc_hd.v")]
ROUTED = pathlib.Path("build/control/6_final.v")
TIMEOUT_S = 600

# cases that take the counter to its top bits and to OVF
TOP_CASES = ("1 nA", "stall")


class BenchError(Exception):
    """Raised when a compile, synthesis or simulation step fails."""


def run(command, log, **options):
    print(f"logic_bench: {' '.join(command)}", flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S,
                                check=False, **options)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is missing") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT_S} s") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(work, label, sources, defines=()):
    """Compile the sources with the kit's cell models, run them and return the log."""
    for path in LIBRARY:
        if not pathlib.Path(path).exists():
            raise BenchError(f"{path} is missing")
    binary = work / f"{label}.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", *(f"-D{name}" for name in defines),
         f"-I{CELLS}", "-o", str(binary), *sources, *LIBRARY], work / f"{label}.compile.log")
    return run(["vvp", "-n", str(binary)], work / f"{label}.log")


def require_routed():
    """Stop unless make control has copied the routed netlist out of the flow."""
    if not ROUTED.exists():
        raise BenchError(f"{ROUTED} is missing; run make control first")


def case_results(text, label):
    """Count and OVF of every result that the logic bench printed for one case."""
    results = []
    prefix = f"{label}: "
    for line in text.splitlines():
        if not line.startswith(prefix):
            continue
        match = re.fullmatch(r"(?:conversion \d+ )?count (\d+) ovf ([01]) ovr [01]\b.*", line[len(prefix):])
        if not match:
            raise MeasurementError(f"garbled result '{line.strip()}'")
        results.append((int(match.group(1)), match.group(2) == "1"))
    if not results:
        raise MeasurementError(f"no result of the '{label}' case in the log")
    return results


def highest_result(text, label):
    """Highest count that one case printed, with its OVF."""
    return max(case_results(text, label))


def echo(output, label):
    for line in output.splitlines():
        if not line.startswith("failures ="):
            print(f"  {label}: {line}")


def logic(work):
    require_routed()

    # run the bench on the RTL
    output = simulate(work, "logic", ["bench/logic_tb.sv", "rtl/control.sv", "model/analog.sv"])
    echo(output, "rtl")
    failures = read_figure(output, "failures")
    print(f"failures = {failures}")

    # run the same bench on the routed netlist
    output = simulate(work, "logic_routed", ["bench/logic_tb.sv", str(ROUTED), "model/analog.sv"],
                      defines=["ROUTED"])
    echo(output, "routed")
    routed_failures = read_figure(output, "failures")

    # show that the counter's top bits and OVF ran on the routed netlist
    for label in TOP_CASES:
        count, ovf = highest_result(output, label)
        print(f"  routed: {label} case reached count {count} (binary {count:015b}), OVF {int(ovf)}")
    print(f"routed_failures = {routed_failures}")


def reset(work):
    require_routed()

    # run the test on the RTL and on the routed netlist
    total = 0
    for label, source in (("rtl", "rtl/control.sv"), ("routed", str(ROUTED))):
        output = simulate(work, f"reset_{label}", ["bench/reset_tb.sv", source])
        unknown = read_figure(output, "unknown_outputs")
        for line in output.splitlines():
            if not line.startswith("unknown_outputs ="):
                print(f"  {label}: {line}")
        print(f"  {label}: {unknown} unknown output bits")
        total += unknown
    print(f"unknown_outputs = {total}")


def main(argv):
    benches = {"logic": logic, "reset": reset}
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: logic_bench.py {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", f"build/{argv[0]}")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        benches[argv[0]](work)
    except (BenchError, MeasurementError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
