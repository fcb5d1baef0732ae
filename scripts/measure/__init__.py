"""Measurements on ngspice output for the oripstat benches."""


class MeasurementError(Exception):
    """Raised when a bench's data cannot give a figure."""
