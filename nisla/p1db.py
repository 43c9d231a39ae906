"""Stepped-drive compression."""

from dataclasses import dataclass

import numpy as np

from nisla import power, text, waveform
from nisla.errors import InputError, MeasurementError

REFERENCE_STEPS = 2
FLATNESS_DB = 0.05
COMPRESSION_DB = 1.0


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


def read_schedule(path):
    """Step lengths in seconds from the 'step_K_ns = length' lines a p1db deck echoed."""
    printed = text.read_printed(path)
    names = [f"step_{k}_ns" for k in range(1, len(printed) + 1)]
    if sorted(printed) != sorted(names):
        raise InputError(f"{path}: expected the lines {', '.join(names)}, found {', '.join(printed)}")
    lengths = np.array([printed[name] for name in names]) * 1e-9
    if np.any(lengths <= 0.0):
        raise InputError(f"{path}: a step length is not positive")
    return lengths


def schedule_windows(end_time, lengths, settle_share):
    """Settled window (start, stop) of each step of a schedule of step lengths.

    Each window is the last (1 - settle_share) of its step.
    """
    if not 0.0 <= settle_share < 1.0:
        raise MeasurementError(f"settling share of {settle_share:g} must lie from 0 to below 1")
    stops = np.cumsum(lengths)
    if abs(end_time - stops[-1]) > 1e-6 * np.min(lengths):
        raise MeasurementError(f"data ends at {end_time * 1e9:g} ns, not at the end of the "
                               f"{len(lengths)} steps of {stops[-1] * 1e9:g} ns in all (truncated run?)")
    return [(stop - (1.0 - settle_share) * length, stop) for stop, length in zip(stops, lengths)]


def check_steady(source, frequency, windows, tolerance=0.005):
    """Fail where the source's amplitude moves within a window, which a schedule that
    differs from the deck's drive would show."""
    period = 1.0 / frequency
    for start, stop in windows:
        first = source.fundamental(frequency, start, start + period)
        second = source.fundamental(frequency, stop - period, stop)
        if abs(first - second) > tolerance * max(first, second):
            raise MeasurementError(f"source amplitude moves from {first:.4g} to {second:.4g} V "
                                   f"within the window from {start * 1e9:g} to {stop * 1e9:g} ns, "
                                   f"so the steps do not match the drive")


def step_gains(source, output, frequency, windows):
    """Available input power in dBm and gain in dB of each window.

    The source is the EMF behind 50 ohm and the output the voltage across the
    50 ohm load, both as waveform.Waveform.
    """
    input_dbm = []
    gain_db = []
    for start, stop in windows:
        available = float(power.available_power_dbm(source.fundamental(frequency, start, stop)))
        delivered = float(power.load_power_dbm(output.fundamental(frequency, start, stop)))
        input_dbm.append(available)
        gain_db.append(delivered - available)
    return np.array(input_dbm), np.array(gain_db)


@dataclass
class Sweep:
    table: dict
    windows: list
    input_dbm: np.ndarray
    gain_db: np.ndarray


def read_sweep(path, schedule_path, frequency, settle_share):
    """Each step's window, input power and gain from a p1db bench's wrdata table
    and the step lengths that its deck echoed."""
    lengths = read_schedule(schedule_path)
    table = waveform.read_wrdata(path)
    time = waveform.column(table, "time", path)
    source = waveform.Waveform(time, waveform.column(table, "v(src)", path))
    output = waveform.Waveform(time, waveform.column(table, "v(rfout)", path))
    windows = schedule_windows(time[-1], lengths, settle_share)
    check_steady(source, frequency, windows)
    input_dbm, gain_db = step_gains(source, output, frequency, windows)
    return Sweep(table, windows, input_dbm, gain_db)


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
