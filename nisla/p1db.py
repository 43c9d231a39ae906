"""Stepped-drive compression."""

import numpy as np

from nisla.errors import MeasurementError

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
