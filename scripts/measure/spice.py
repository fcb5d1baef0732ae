"""SPICE numbers and the figures printed by ngspice"""

import math
import re

from . import MeasurementError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# SPICE reads letters after the scale as a unit and drops them, so 1F is one femtofarad
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
SCALES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}

# ngspice keeps going after some errors, so its log is searched for them as well as its exit status
FAILURES = (
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\berror:", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"\bfailed\b", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
)


def number(text):
    """Return the value of a SPICE number such as 1.3e-17, 0.21f or 2meg."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise MeasurementError(f"{text!r} is not a SPICE number")
    mantissa, scale = match.groups()
    return float(mantissa) * (SCALES[scale.lower()] if scale else 1.0)


def failures(log):
    """Return the lines of an ngspice log that report a failure."""
    return [line for line in log.splitlines() if any(pattern.search(line) for pattern in FAILURES)]


def figures(log, names):
    """Return {name: value} for each name printed as "name = number" in the log.

    Every name must be printed once, as a finite number, and the log must hold no failure.
    """
    bad = failures(log)
    if bad:
        raise MeasurementError(f"ngspice reported: {bad[0].strip()}")
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise MeasurementError(f"{name} printed twice")
        try:
            value = float(text)
        except ValueError as error:
            raise MeasurementError(f"{name} is not a number: {text!r}") from error
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite: {text!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"ngspice printed no {', '.join(missing)}")
    return found
