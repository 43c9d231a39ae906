"""Measurement errors."""


class InputError(ValueError):
    """A simulator output file that is missing, empty, truncated or garbled."""


class MeasurementError(ValueError):
    """Data that reads correctly but cannot give the asked figure."""


class SimulationError(RuntimeError):
    """A simulator run that stopped or reported an error."""
