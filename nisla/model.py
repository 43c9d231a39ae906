"""Two-stage model: each stage's fit, its transfer curve and the two-tone intercept."""

from dataclasses import asdict, dataclass
from math import comb

import numpy as np

from nisla import p1db, power, waveform
from nisla.constants import REFERENCE_OHM
from nisla.errors import MeasurementError

ONE_DB_DOWN = 10.0 ** (-1.0 / 20.0)
MIN_FIT_STEPS = 4
HOLD_LIMIT = 1e3
SCAN_LIMIT = 10.0
LOW_DRIVE_DB = 0.1
THIRD_ORDER_SPREAD_DB = 20.0
TONE_BALANCE_DB = 3.0


@dataclass(frozen=True)
class Stage:
    """One stage between REFERENCE_OHM ports, as models/nisla_front.va takes it.

    gain_db is the transducer gain, ip1db_dbm the available input power at
    1 dB compression, c3 the third-order term of the input amplitude in 1/V^2
    (negative compresses) and q3 its part 90 degrees from the input, at f0.
    order is the odd power of the term that sets the 1 dB point.
    """

    gain_db: float
    nf_db: float
    ip1db_dbm: float
    c3: float
    q3: float = 0.0
    order: int = 5

    def __post_init__(self):
        for name, value in asdict(self).items():
            if not np.isfinite(value):
                raise MeasurementError(f"stage {name} is not finite: {value}")
        if self.nf_db < 0.0:
            raise MeasurementError(f"stage noise figure {self.nf_db:.3f} dB is negative")
        if self.order < 5 or self.order % 2 != 1 or self.order != int(self.order):
            raise MeasurementError(f"stage order {self.order} is not an odd power of 5 or more")

    @property
    def cn(self):
        """Coefficient of the term of the stage's order."""
        return compression_term(self.c3, self.ip1db_dbm, self.order)

    @property
    def iip3_dbm(self):
        """Input intercept of the third-order terms alone."""
        size = np.hypot(self.c3, self.q3)
        if size == 0.0:
            return float("inf")
        return float(power.load_power_dbm(np.sqrt(4.0 / (3.0 * size))))


def amplitude_of(dbm):
    """Input amplitude across REFERENCE_OHM for an available power."""
    return np.sqrt(2.0 * REFERENCE_OHM * 1e-3 * 10.0 ** (np.asarray(dbm) / 10.0))


def fundamental_share(order):
    """Share of x^order that falls on the fundamental of a unit sine."""
    return comb(order, (order - 1) // 2) / 2.0 ** (order - 1)


def compression_term(c3, ip1db_dbm, order=5):
    """Coefficient of x^order that puts the 1 dB point at ip1db_dbm, given c3."""
    amplitude = float(amplitude_of(ip1db_dbm))
    return (ONE_DB_DOWN - 1.0 - 0.75 * c3 * amplitude ** 2) \
        / (fundamental_share(order) * amplitude ** (order - 1))


def turning_point(c3, cn, order=5):
    """First input where x + c3 x^3 + cn x^order stops rising, or HOLD_LIMIT past SCAN_LIMIT."""
    slope = np.zeros((order - 1) // 2 + 1)
    slope[0] = order * cn
    slope[-2] += 3.0 * c3
    slope[-1] = 1.0
    squares = [root.real for root in np.roots(slope)
               if abs(root.imag) < 1e-9 * max(1.0, abs(root)) and root.real > 0.0]
    if not squares or min(squares) > SCAN_LIMIT ** 2:
        return HOLD_LIMIT
    return float(np.sqrt(min(squares)))


def transfer(x, c3, cn, order=5):
    """Normalised stage curve: the odd polynomial, held at its turning point."""
    turning = turning_point(c3, cn, order)
    held = np.clip(x, -turning, turning)
    return held + c3 * held ** 3 + cn * held ** order


def describing_gain(amplitude, c3, cn, order=5, points=1024):
    """Fundamental out over fundamental in for a sine of each amplitude."""
    phase = 2.0 * np.pi * np.arange(points) / points
    gains = []
    for value in np.atleast_1d(amplitude):
        output = transfer(value * np.sin(phase), c3, cn, order)
        gains.append(2.0 * np.mean(output * np.sin(phase)) / value)
    return np.asarray(gains)


def checked_steps(input_amplitude, output_amplitude):
    """The step amplitudes as float arrays, or an error if they cannot be steps."""
    input_amplitude = np.asarray(input_amplitude, dtype=float)
    output_amplitude = np.asarray(output_amplitude, dtype=float)
    if input_amplitude.shape != output_amplitude.shape or input_amplitude.ndim != 1:
        raise MeasurementError("input and output amplitudes differ in shape")
    if not (np.all(np.isfinite(input_amplitude)) and np.all(np.isfinite(output_amplitude))):
        raise MeasurementError("an amplitude is not finite")
    if np.any(input_amplitude <= 0.0) or np.any(output_amplitude <= 0.0):
        raise MeasurementError("an amplitude is zero or negative")
    if np.any(np.diff(input_amplitude) <= 0.0):
        raise MeasurementError("input amplitude does not rise from step to step")
    return input_amplitude, output_amplitude


def low_drive_steps(input_amplitude, output_amplitude, limit_db=LOW_DRIVE_DB):
    """Count of the lowest steps whose gain stays within limit_db of the first step's."""
    gain_db = 20.0 * np.log10(np.asarray(output_amplitude) / np.asarray(input_amplitude))
    outside = np.nonzero(np.abs(gain_db - gain_db[0]) > limit_db)[0]
    return int(outside[0]) if len(outside) else len(gain_db)


def third_order(input_amplitude, output_amplitude, limit_db=LOW_DRIVE_DB):
    """c3 from the low-drive steps, where the third order dominates.

    The gain ratio of the lowest steps, up to the first whose gain moves more
    than limit_db from the first step's, is fitted as g0 (1 + 3/4 c3 A^2 + e A^4),
    the fundamental of an odd polynomial. The A^4 term only keeps a fifth order
    that already bends these steps from pulling c3, and is not kept. Steps near
    and past P1dB never enter, because orders above the fifth rule there and a
    fit through them can give c3 the wrong sign.
    """
    input_amplitude, output_amplitude = checked_steps(input_amplitude, output_amplitude)
    count = low_drive_steps(input_amplitude, output_amplitude, limit_db)
    if count < MIN_FIT_STEPS:
        raise MeasurementError(f"{count} steps within {limit_db} dB of the lowest step's gain, "
                               f"fewer than {MIN_FIT_STEPS}, so the drive starts too high")
    squares = input_amplitude[:count] ** 2
    design = np.column_stack([np.ones_like(squares), squares, squares ** 2])
    ratio = output_amplitude[:count] / input_amplitude[:count]
    coefficients = np.linalg.lstsq(design, ratio, rcond=None)[0]
    return float(coefficients[1] / coefficients[0] / 0.75)


def fit_stage(input_amplitude, output_amplitude, gain_db, nf_db):
    """Stage from a stepped drive: P1dB from the steps, c3 from the low-drive steps.

    The small-signal gain and NF come from the stage's own AC and .noise runs.
    """
    input_amplitude, output_amplitude = checked_steps(input_amplitude, output_amplitude)

    # Find the 1 dB point
    input_dbm = power.load_power_dbm(input_amplitude)
    step_gain_db = 20.0 * np.log10(output_amplitude / input_amplitude)
    ip1db_dbm = p1db.input_p1db(input_dbm, step_gain_db)

    # Take c3 below it
    c3 = third_order(input_amplitude, output_amplitude)
    return Stage(gain_db=float(gain_db), nf_db=float(nf_db), ip1db_dbm=float(ip1db_dbm),
                 c3=float(c3))


def phasor(signal, frequency, start, stop):
    """Complex amplitude of a waveform.Waveform at frequency; a cosine of phase p gives exp(j p)."""
    return signal.phasor(frequency, start, stop)


def tone_terms(drive, output, low_hz, high_hz, start, stop, drive_scale=1.0):
    """Third-order terms (c3, q3) of one stage from a two-tone of it.

    drive times drive_scale is the stage's input and output its output, both
    waveform.Waveform. For each product, such as 2 f1 - f2, the product times
    the far tone's output over the near tone's output squared, over the far
    tone's input amplitude squared, is 3/4 (c3 + j q3). Gain and delay cancel
    in that ratio, and the two products are averaged.
    """
    tones = [phasor(output, frequency, start, stop) for frequency in (low_hz, high_hz)]
    inputs = [abs(phasor(drive, frequency, start, stop)) * drive_scale
              for frequency in (low_hz, high_hz)]
    products = [phasor(output, frequency, start, stop)
                for frequency in (2 * low_hz - high_hz, 2 * high_hz - low_hz)]
    if not np.all(np.isfinite(tones + inputs + products)):
        raise MeasurementError("a tone or product is not finite")
    if min(abs(tone) for tone in tones) <= 0.0 or min(inputs) <= 0.0:
        raise MeasurementError("a tone is missing from the drive or the output")
    for name, pair in (("input", inputs), ("output", np.abs(tones))):
        if abs(20.0 * np.log10(pair[0] / pair[1])) > TONE_BALANCE_DB:
            raise MeasurementError(f"the two tones differ by more than {TONE_BALANCE_DB:g} dB "
                                   f"at the {name}")
    spread_db = 20.0 * np.log10(np.mean(np.abs(tones)) / max(np.mean(np.abs(products)), 1e-300))
    if spread_db < THIRD_ORDER_SPREAD_DB:
        raise MeasurementError(f"third-order products only {spread_db:.1f} dB below the tones, "
                               f"less than {THIRD_ORDER_SPREAD_DB:g} dB, so the drive is past "
                               f"the third-order range")
    ratios = [products[0] * tones[1] / (tones[0] ** 2 * inputs[1] ** 2),
              products[1] * tones[0] / (tones[1] ** 2 * inputs[0] ** 2)]
    term = np.mean(ratios) / 0.75
    return float(term.real), float(term.imag)


def second_stage_nf_db(total_nf_db, first):
    """Stage 2's noise figure by the Friis relation, with stage 1 matched."""
    excess = (10.0 ** (total_nf_db / 10.0) - 10.0 ** (first.nf_db / 10.0)) \
        * 10.0 ** (first.gain_db / 10.0)
    if excess <= 0.0:
        raise MeasurementError(f"front end NF {total_nf_db:.3f} dB is not above stage 1's "
                               f"{first.nf_db:.3f} dB, so stage 2 would add no noise")
    return float(10.0 * np.log10(1.0 + excess))


def two_tone_iip3_dbm(output, low_hz, high_hz, input_dbm, start, stop):
    """Input intercept from the two tones and their third-order products.

    output is a Waveform, input_dbm the available power of each tone.
    """
    tones = [output.fundamental(frequency, start, stop) for frequency in (low_hz, high_hz)]
    products = [output.fundamental(frequency, start, stop)
                for frequency in (2 * low_hz - high_hz, 2 * high_hz - low_hz)]
    if min(products) <= 0.0:
        raise MeasurementError("a third-order product is zero")
    spread_db = 20.0 * np.log10(np.mean(tones) / np.mean(products))
    if spread_db < 10.0:
        raise MeasurementError(f"third-order products only {spread_db:.1f} dB below the "
                               f"tones, so the drive is past the third-order range")
    return float(input_dbm + spread_db / 2.0)
