"""Detector law tests."""

import dataclasses
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from nisla import detector
from nisla.constants import DESIGN, TestConstants
from nisla.errors import MeasurementError

# Modified Bessel function I0 to ten digits
I0_TABLE = {1.0: 1.266065878, 2.0: 2.279585302, 5.0: 27.23987182, 10.0: 2815.716628}

THERMAL_VOLTAGE_27C = 0.0258649


def bessel_i0_series(x):
    """I0 from its power series, sum over k of (x/2)^(2k)/(k!)^2."""
    return sum((x / 2) ** (2 * k) / math.factorial(k) ** 2 for k in range(60))


def test_thermal_voltage():
    assert detector.thermal_voltage(27.0) == pytest.approx(THERMAL_VOLTAGE_27C, abs=1e-7)


def test_series_matches_table():
    for x, value in I0_TABLE.items():
        assert bessel_i0_series(x) == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("x", sorted(I0_TABLE))
def test_law_against_tabulated_bessel(x):
    vt = detector.thermal_voltage(27.0)
    expected = vt * math.log(I0_TABLE[x])
    assert detector.rectified_shift(x * vt, 27.0) == pytest.approx(expected, rel=1e-8)


def test_small_signal_limit():
    vt = detector.thermal_voltage(27.0)
    amplitude = 1e-3
    print(f"1 mV gives {detector.rectified_shift(amplitude) * 1e6:.4f} uV")
    assert detector.rectified_shift(amplitude) == pytest.approx(amplitude ** 2 / (4 * vt), rel=2e-3)


def test_large_drive_does_not_overflow():
    vt = detector.thermal_voltage(27.0)
    amplitude = 2.0

    # Compare with the asymptote, I0(x) near exp(x)/sqrt(2 pi x)
    x = amplitude / vt
    asymptote = amplitude - vt * 0.5 * math.log(2 * math.pi * x)
    assert detector.rectified_shift(amplitude) == pytest.approx(asymptote, rel=1e-4)


def test_law_follows_temperature():
    amplitude = 0.01
    warm = detector.rectified_shift(amplitude, 85.0)
    cold = detector.rectified_shift(amplitude, -40.0)
    assert warm < detector.rectified_shift(amplitude, 27.0) < cold


def test_inverse_round_trip():
    for amplitude in np.logspace(-4, 0.3, 25):
        shift = detector.rectified_shift(amplitude)
        assert detector.amplitude_from_shift(shift) == pytest.approx(amplitude, rel=1e-9)


@pytest.mark.parametrize("shift", [0.0, -1e-3, float("nan")])
def test_inverse_of_no_rise_fails(shift):
    with pytest.raises(MeasurementError, match="not positive"):
        detector.amplitude_from_shift(shift)


def independent_gain_db(delta, tone_dbm, constants):
    """The implied gain from the series and a root search of its own."""
    vt = detector.thermal_voltage(constants.temperature_c)
    shift = delta / constants.follower_gain
    base = brentq(lambda a: vt * math.log(bessel_i0_series(a / vt)) - shift, 1e-9, 0.5, xtol=1e-15)
    output = base / constants.tap_ratio
    output_dbm = 10 * math.log10(output ** 2 / (2 * 50) / 1e-3)
    return output_dbm - (tone_dbm + constants.coupling_db)


def test_implied_gain_of_known_case():
    vt = detector.thermal_voltage(27.0)

    # Build the reading of 0 dBm at RFOUT from a -10 dBm tone through the coupler
    output = math.sqrt(2 * 50 * 1e-3)
    base = output * DESIGN.tap_ratio
    delta = DESIGN.follower_gain * vt * math.log(bessel_i0_series(base / vt))
    print(f"0 dBm at RFOUT reads {delta * 1e3:.4f} mV")

    expected = 0.0 - (-10.0 + DESIGN.coupling_db)
    assert detector.implied_gain_db(delta, -10.0, DESIGN) == pytest.approx(expected, abs=1e-6)


def test_implied_gain_uses_every_constant():
    constants = TestConstants(follower_gain=0.8, tap_ratio=0.25, coupling_db=-18.0)
    delta = 2.5e-3
    expected = independent_gain_db(delta, -12.0, constants)
    print(f"2.5 mV implies {expected:.4f} dB")
    assert detector.implied_gain_db(delta, -12.0, constants) == pytest.approx(expected, abs=1e-6)
    assert detector.implied_gain_db(delta, -12.0, DESIGN) != pytest.approx(expected, abs=0.1)


def test_design_constants_are_fixed():
    assert (DESIGN.follower_gain, DESIGN.tap_ratio, DESIGN.coupling_db, DESIGN.temperature_c) == (
        0.928, 0.1523, -20.31, 27.0)
    with pytest.raises(dataclasses.FrozenInstanceError):
        DESIGN.tap_ratio = 0.3
