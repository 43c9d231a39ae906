"""Sampled waveforms from ngspice tables."""

from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from nisla.errors import InputError, MeasurementError
from nisla.text import number_row, whole_text

# A spline through 16 samples a period holds the fundamental to about 1e-4
MIN_SAMPLES_PER_PERIOD = 16
GRID_POINTS_PER_PERIOD = 64


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read an ngspice wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name to a float array, the scale first.
    """
    path = Path(path)
    text = whole_text(path, "wrdata", "row")

    # Read the header of names
    lines = text.splitlines()
    names = lines[0].split()
    if not names or _is_number(names[0]):
        raise InputError(f"{path}:1: no header of vector names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise InputError(f"{path}:1: repeated vector name in '{lines[0].strip()}'")

    # Parse the rows
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise InputError(f"{path}:{line_number}: {len(words)} values, the header names "
                             f"{len(names)} (truncated file, or written without wr_singlescale?)")
        rows.append(number_row(path, line_number, words, line.strip()))
    if len(rows) < 2:
        raise InputError(f"{path}: {len(rows)} data rows, too few for a waveform")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        bad = int(np.argmax(np.diff(data[:, 0]) <= 0)) + 3
        raise InputError(f"{path}:{bad}: {names[0]} does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(table, name, path="data"):
    if name not in table:
        raise InputError(f"{path}: no vector '{name}', found {', '.join(table)}")
    return table[name]


def check_span(time, start, stop):
    """Return the window, clipped by at most a rounding error to the data."""
    if not start < stop:
        raise MeasurementError(f"window from {start * 1e9:g} to {stop * 1e9:g} ns is empty")
    rounding = 1e-9 * (stop - start)
    if start < time[0] - rounding or stop > time[-1] + rounding:
        raise MeasurementError(f"window from {start * 1e9:g} to {stop * 1e9:g} ns lies outside "
                               f"the data from {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns")
    return max(start, time[0]), min(stop, time[-1])


class Waveform:
    """A sampled waveform with a cubic spline through its samples."""

    def __init__(self, time, value):
        self.time = np.asarray(time, dtype=float)
        self.value = np.asarray(value, dtype=float)
        self.spline = CubicSpline(self.time, self.value)

    def fundamental(self, frequency, start, stop):
        """Amplitude at frequency over the last whole periods of [start, stop]."""
        return float(np.abs(self.phasor(frequency, start, stop)))

    def phasor(self, frequency, start, stop):
        """Complex amplitude at frequency over the last whole periods of [start, stop].

        A cosine of phase p gives exp(j p).
        """
        start, stop = check_span(self.time, start, stop)
        period = 1.0 / frequency
        periods = int(np.floor((stop - start) / period * (1 + 1e-9)))
        if periods < 1:
            raise MeasurementError(f"window of {(stop - start) * 1e9:g} ns is shorter than "
                                   f"one period of {frequency / 1e9:g} GHz")
        first = stop - periods * period

        # Check the sampling density
        low = max(np.searchsorted(self.time, first, side="right") - 1, 0)
        high = np.searchsorted(self.time, stop, side="left")
        largest_step = np.max(np.diff(self.time[low:high + 1]))
        if largest_step > period / MIN_SAMPLES_PER_PERIOD:
            raise MeasurementError(f"time step of {largest_step * 1e12:g} ps near "
                                   f"{first * 1e9:g} ns is coarser than a "
                                   f"{MIN_SAMPLES_PER_PERIOD}th of a period")

        # Sum a uniform grid over whole periods, so harmonics and offset drop out
        count = periods * GRID_POINTS_PER_PERIOD
        grid = first + np.arange(count) * (period / GRID_POINTS_PER_PERIOD)
        return complex(np.sum(self.spline(grid) * np.exp(-2j * np.pi * frequency * grid))
                       * 2.0 / count)

    def mean(self, start, stop):
        """Time average over [start, stop]."""
        start, stop = check_span(self.time, start, stop)
        inside = (self.time > start) & (self.time < stop)
        time = np.concatenate(([start], self.time[inside], [stop]))
        value = np.interp(time, self.time, self.value)
        return float(np.trapezoid(value, time) / (stop - start))

    def peak(self, start, stop):
        """Largest sample within [start, stop]."""
        start, stop = check_span(self.time, start, stop)
        inside = (self.time >= start) & (self.time <= stop)
        if not np.any(inside):
            raise MeasurementError(f"no sample from {start * 1e9:g} to {stop * 1e9:g} ns")
        return float(np.max(self.value[inside]))


def settle_time(time, value, start, band, what="the waveform"):
    """Time after start from which value stays within band of its last sample."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not band > 0.0:
        raise MeasurementError(f"settling band of {band:g} must be positive")
    outside = np.nonzero(np.abs(value - value[-1]) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = time[outside[-1] + 1] if outside[-1] + 1 < len(time) else time[-1]
    if last >= time[-1]:
        raise MeasurementError(f"{what} never settles within {band:g} of its final value before the run ends")
    return max(0.0, last - start)
