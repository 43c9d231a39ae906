"""S-parameter figures."""

import numpy as np
import skrf

from nisla.errors import MeasurementError

BAND_HZ = (9e9, 11e9)
STABILITY_HZ = (0.1e9, 40e9)
SPOT_HZ = {"s21_9g_db": 9e9, "s21_10g_db": 10e9, "s21_11g_db": 11e9}

# Loose enough for a frequency written with seven digits, far below any step
EDGE_TOLERANCE = 1e-9


def db20(value):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(value))


def band_mask(frequency, band_hz):
    """Select the points of band_hz, both edges included, after checking that the sweep covers it."""
    low, high = band_hz
    margin_low, margin_high = low * EDGE_TOLERANCE, high * EDGE_TOLERANCE
    if frequency[0] > low + margin_low or frequency[-1] < high - margin_high:
        raise MeasurementError(f"sweep from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz "
                               f"does not cover {low / 1e9:g} to {high / 1e9:g} GHz")
    inside = (frequency >= low - margin_low) & (frequency <= high + margin_high)
    if not np.any(inside):
        raise MeasurementError(f"no point between {low / 1e9:g} and {high / 1e9:g} GHz")
    return inside


def rollett_k(s):
    """Rollett K from scikit-rf's Network.stability, infinite where S12 S21 is zero.

    K does not depend on frequency, so the points are numbered instead.
    """
    points = skrf.Frequency.from_f(np.arange(1.0, len(s) + 1.0), unit="Hz")
    return skrf.Network(frequency=points, s=s).stability


def stability_mu(s):
    """Edwards and Sinsky's mu, which scikit-rf does not give."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def s21_db_at(frequency, s, target_hz):
    """S21 in dB at target_hz, interpolated linearly in dB between the nearest points."""
    margin = target_hz * EDGE_TOLERANCE
    if not frequency[0] - margin <= target_hz <= frequency[-1] + margin:
        raise MeasurementError(f"{target_hz / 1e9:g} GHz lies outside the sweep "
                               f"from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")
    return float(np.interp(target_hz, frequency, db20(s[:, 1, 0])))


def figures(frequency, s):
    """The sp bench's figures, by name."""
    # Take worst values over each range
    band = band_mask(frequency, BAND_HZ)
    stable = band_mask(frequency, STABILITY_HZ)
    result = {
        "s21_min_db": float(np.min(db20(s[band, 1, 0]))),
        "s11_max_db": float(np.max(db20(s[band, 0, 0]))),
        "k_min": float(np.min(rollett_k(s[stable]))),
        "mu_min": float(np.min(stability_mu(s[stable]))),
    }
    # Add the spot gains
    for name, target in SPOT_HZ.items():
        result[name] = s21_db_at(frequency, s, target)

    # Refuse undefined figures
    for name, value in result.items():
        if np.isnan(value):
            raise MeasurementError(f"{name} is not a number")
    return result
