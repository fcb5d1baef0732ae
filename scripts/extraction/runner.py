"""ngspice runs of the block decks"""

import os
import pathlib
import re
import subprocess

from measure import MeasurementError
from measure.spice import figures

from . import decks

ROOT = pathlib.Path(__file__).resolve().parents[2]
FIELD = re.compile(r"\$\{(\w+)\}")


def corner_paths():
    """Return (header, netlist, run folder) from the sign-off environment."""
    values = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value:
            raise MeasurementError(f"{name} is not set; run this through signoff")
        values.append(pathlib.Path(value).resolve())
    header, netlist, folder = values
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"{path} does not exist")
    return header, netlist, folder


def fill_deck(path, values):
    """Return the deck at path with each ${NAME} replaced by values[NAME].

    A field without a value, a value without a field and a field that is not a plain name
    raise MeasurementError.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read the deck {path}: {error}") from error
    fields = set(FIELD.findall(text))
    missing = sorted(fields - set(values))
    if missing:
        raise MeasurementError(f"{path.name}: no value for {', '.join(missing)}")
    unused = sorted(set(values) - fields)
    if unused:
        raise MeasurementError(f"{path.name}: no field for {', '.join(unused)}")
    filled = FIELD.sub(lambda match: str(values[match.group(1)]), text)
    if "${" in filled:
        raise MeasurementError(f"{path.name}: unreadable field at {filled[filled.index('${'):][:20]!r}")
    return filled


def run_deck(name, text, folder, names, with_log=False):
    """Write a deck into folder/name, run ngspice on it and return the named figures.

    A non-zero exit, a failure in the log or a missing figure raises MeasurementError. With
    with_log, the log is returned beside the figures.
    """
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"{name}.spice"
    deck.write_text(text)
    print(f"extraction: running {name} in {work}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True,
                                text=True, check=False)
    except FileNotFoundError as error:
        raise MeasurementError(f"cannot start ngspice: {error}") from error
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited with status {result.returncode}, see {work}")
    try:
        found = figures(log, names)
    except MeasurementError as error:
        raise MeasurementError(f"{name}: {error}, see {work}") from error
    return (found, log) if with_log else found


def bench_file(name):
    path = ROOT / "bench" / name
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist; run from the project root")
    return path


def fixture_path():
    return bench_file("fixture.spice")
