"""Reader for ngspice wrdata files."""

import math
import os

from . import MeasurementError


def read_columns(path):
    """Return {name: list of values} from a file written with wr_singlescale and wr_vecnames.

    A complex vector is written as two columns under one name (real, imaginary)
    and comes back as a list of complex numbers.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise MeasurementError(f"{path} holds no data rows")

    header = lines[0]
    groups = []
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            groups.append((name, index, True))
            index += 2
        else:
            groups.append((name, index, False))
            index += 1

    columns = {name: [] for name, _, _ in groups}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value is not finite")
        for name, start, is_complex in groups:
            if is_complex:
                columns[name].append(complex(values[start], values[start + 1]))
            else:
                columns[name].append(values[start])
    return columns


def column(columns, name, path="data"):
    """Return one named column or fail with the names that exist."""
    if name not in columns:
        raise MeasurementError(f"{path} has no column {name!r} (has {sorted(columns)})")
    return columns[name]


def bench_path(name):
    """A file name relative to the bench's run folder ($SIGNOFF_DIR)."""
    if os.path.isabs(name):
        return name
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
