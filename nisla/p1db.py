"""Stepped-drive compression."""

from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from nisla.errors import InputError, MeasurementError
from nisla.text import number_row

# A spline through 16 samples a period holds the fundamental to about 1e-4
MIN_SAMPLES_PER_PERIOD = 16
GRID_POINTS_PER_PERIOD = 64

REFERENCE_STEPS = 2
FLATNESS_DB = 0.05
COMPRESSION_DB = 1.0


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
    if not path.is_file():
        raise InputError(f"{path}: no such wrdata file")
    text = path.read_text(encoding="ascii", errors="replace")
    if not text.strip():
        raise InputError(f"{path}: file is empty")
    if not text.endswith("\n"):
        raise InputError(f"{path}: last row has no line end (truncated file?)")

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
        phasor = np.sum(self.spline(grid) * np.exp(-2j * np.pi * frequency * grid)) * 2.0 / count
        return float(np.abs(phasor))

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


def step_windows(end_time, step, settle):
    """Settled window (start, stop) of each step, steps starting at zero."""
    if not 0.0 <= settle < step:
        raise MeasurementError(f"settling time {settle * 1e9:g} ns must be shorter than "
                               f"the step of {step * 1e9:g} ns")
    count = int(round(end_time / step))
    if count < 1 or abs(end_time - count * step) > 1e-6 * step:
        raise MeasurementError(f"data ends at {end_time * 1e9:g} ns, not at the end of a "
                               f"{step * 1e9:g} ns step (truncated run?)")
    return [(k * step + settle, (k + 1) * step) for k in range(count)]


def small_signal_gain_db(input_dbm, gain_db):
    """Gain at zero drive, extrapolated from the given steps.

    Weak third-order compression lowers the gain in dB in proportion to the
    input power in watts, so a straight line in those two is carried back to
    zero power. Taking the plain mean instead would set the reference low by
    the compression already present at the lowest steps, and put P1dB high.
    """
    watts = 1e-3 * 10.0 ** (np.asarray(input_dbm) / 10.0)
    return float(np.polyfit(watts, gain_db, 1)[1])


def input_p1db(input_dbm, gain_db, reference_steps=REFERENCE_STEPS, flatness_db=FLATNESS_DB):
    """Input power where gain has fallen COMPRESSION_DB below its small-signal value.

    The small-signal gain comes from the lowest reference_steps steps, which
    must agree within flatness_db. The crossing is interpolated linearly
    between the two steps around it.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if len(input_dbm) != len(gain_db):
        raise MeasurementError("input power and gain differ in length")
    if reference_steps < 2 or len(input_dbm) < reference_steps + 1:
        raise MeasurementError(f"{len(input_dbm)} steps, too few for a compression fit "
                               f"from {reference_steps} reference steps")
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasurementError("input power does not rise from step to step")

    # Extrapolate the small-signal gain
    reference = gain_db[:reference_steps]
    if np.ptp(reference) > flatness_db:
        raise MeasurementError(f"gain of the lowest {reference_steps} steps varies by "
                               f"{np.ptp(reference):.3f} dB, more than {flatness_db} dB, so "
                               f"the sweep starts too close to compression")
    small_signal = small_signal_gain_db(input_dbm[:reference_steps], reference)
    target = small_signal - COMPRESSION_DB

    # Find the first step at or below the target, past the reference steps
    below = np.nonzero(gain_db[reference_steps:] <= target)[0]
    if len(below) == 0:
        raise MeasurementError(f"gain falls at most {small_signal - np.min(gain_db):.3f} dB "
                               f"up to {input_dbm[-1]:g} dBm, never {COMPRESSION_DB} dB")
    k = below[0] + reference_steps
    fraction = (gain_db[k - 1] - target) / (gain_db[k - 1] - gain_db[k])
    return float(input_dbm[k - 1] + fraction * (input_dbm[k] - input_dbm[k - 1]))
