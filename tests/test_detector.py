"""Detector pair tests."""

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
    assert detector.log_bessel(x * vt, 27.0) == pytest.approx(expected, rel=1e-8)


def test_small_signal_limit():
    vt = detector.thermal_voltage(27.0)
    amplitude = 1e-3
    print(f"1 mV gives {detector.log_bessel(amplitude) * 1e6:.4f} uV")
    assert detector.log_bessel(amplitude) == pytest.approx(amplitude ** 2 / (4 * vt), rel=2e-3)


def test_large_drive_does_not_overflow():
    vt = detector.thermal_voltage(27.0)
    amplitude = 2.0

    # Compare with the asymptote, I0(x) near exp(x)/sqrt(2 pi x)
    x = amplitude / vt
    asymptote = amplitude - vt * 0.5 * math.log(2 * math.pi * x)
    assert detector.log_bessel(amplitude) == pytest.approx(asymptote, rel=1e-4)


def test_law_follows_temperature():
    amplitude = 0.01
    warm = detector.log_bessel(amplitude, 85.0)
    cold = detector.log_bessel(amplitude, -40.0)
    assert warm < detector.log_bessel(amplitude, 27.0) < cold


def test_rise_carries_the_law_gain():
    amplitude = 0.01
    assert detector.rectified_rise(amplitude, DESIGN) == pytest.approx(
        DESIGN.law_gain * detector.log_bessel(amplitude), rel=1e-12)


def test_inverse_round_trip():
    for amplitude in np.logspace(-4, 0.3, 25):
        rise = detector.rectified_rise(amplitude)
        assert detector.amplitude_from_rise(rise) == pytest.approx(amplitude, rel=1e-9)


@pytest.mark.parametrize("rise", [0.0, -1e-3, float("nan"), float("inf")])
def test_inverse_of_no_rise_fails(rise):
    with pytest.raises(MeasurementError, match="not positive"):
        detector.amplitude_from_rise(rise)


def independent_amplitude(rise, constants):
    """Tap amplitude from the series and a root search of its own."""
    vt = detector.thermal_voltage(constants.temperature_c)
    shift = rise / constants.law_gain
    return brentq(lambda a: vt * math.log(bessel_i0_series(a / vt)) - shift, 1e-9, 0.5, xtol=1e-15)


def independent_gain_db(output_rise, reference_rise, constants):
    """The implied gain from the series, apart from the package."""
    ratio = independent_amplitude(output_rise, constants) / independent_amplitude(reference_rise, constants)
    return 20 * math.log10(ratio) - constants.ratio_db


def series_rise(amplitude, constants):
    vt = detector.thermal_voltage(constants.temperature_c)
    return constants.law_gain * vt * math.log(bessel_i0_series(amplitude / vt))


def test_implied_gain_of_known_case():
    # 20 mV at the output tap and 10 mV at the reference tap, 6.0206 dB apart
    output = series_rise(20e-3, DESIGN)
    reference = series_rise(10e-3, DESIGN)
    print(f"20 mV reads {output * 1e3:.4f} mV and 10 mV reads {reference * 1e3:.4f} mV")

    expected = 20 * math.log10(2.0) - DESIGN.ratio_db
    assert detector.implied_gain_db(output, reference, DESIGN) == pytest.approx(expected, abs=1e-6)


def test_implied_gain_in_both_orders():
    output = series_rise(14e-3, DESIGN)
    reference = series_rise(8e-3, DESIGN)
    forward = detector.implied_gain_db(output, reference, DESIGN)
    backward = detector.implied_gain_db(reference, output, DESIGN)

    # Swapping the detectors turns the ratio over about the constant
    ratio_db = 20 * math.log10(14.0 / 8.0)
    assert forward == pytest.approx(ratio_db - DESIGN.ratio_db, abs=1e-6)
    assert backward == pytest.approx(-ratio_db - DESIGN.ratio_db, abs=1e-6)


def test_equal_readings_give_the_constant():
    rise = series_rise(10e-3, DESIGN)
    assert detector.implied_gain_db(rise, rise, DESIGN) == pytest.approx(-DESIGN.ratio_db, abs=1e-9)


def test_implied_gain_uses_every_constant():
    constants = TestConstants(law_gain=8.0, ratio_db=-12.0, temperature_c=40.0)
    output, reference = 19e-3, 7e-3
    expected = independent_gain_db(output, reference, constants)
    print(f"19 and 7 mV imply {expected:.4f} dB")
    assert detector.implied_gain_db(output, reference, constants) == pytest.approx(expected, abs=1e-6)
    assert detector.implied_gain_db(output, reference, DESIGN) != pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("output, reference", [
    (0.0, 10e-3), (10e-3, 0.0), (-5e-3, 10e-3), (float("nan"), 10e-3), (10e-3, float("nan")),
])
def test_implied_gain_of_missing_reading_fails(output, reference):
    with pytest.raises(MeasurementError, match="not positive"):
        detector.implied_gain_db(output, reference, DESIGN)


@pytest.mark.parametrize("law_gain, ratio_db", [(0.0, -16.0), (-1.0, -16.0), (float("nan"), -16.0),
                                                (10.0, float("nan")), (10.0, float("inf"))])
def test_bad_constants_fail(law_gain, ratio_db):
    with pytest.raises(ValueError):
        TestConstants(law_gain=law_gain, ratio_db=ratio_db)


def test_design_constants_are_fixed():
    assert (DESIGN.law_gain, DESIGN.ratio_db, DESIGN.temperature_c) == (10.22, -11.30, 27.0)
    with pytest.raises(dataclasses.FrozenInstanceError):
        DESIGN.ratio_db = -10.0


def test_range_bounds():
    assert (detector.RISE_MIN_V, detector.RISE_MAX_V) == (5e-3, 150e-3)


@pytest.mark.parametrize("low, high", [(4.9e-3, 20e-3), (20e-3, 4.9e-3)])
def test_reading_below_the_law_fails(low, high):
    # Either detector under 5 mV, in both orders, asks for more tone
    with pytest.raises(MeasurementError, match="below 5 mV: raise the tone"):
        detector.implied_gain_db(low, high, DESIGN)


@pytest.mark.parametrize("low, high", [(151e-3, 20e-3), (20e-3, 151e-3)])
def test_reading_above_the_law_fails(low, high):
    # Either detector over 150 mV, in both orders, asks for less tone
    with pytest.raises(MeasurementError, match="above 150 mV, the top of the law: lower the tone"):
        detector.implied_gain_db(low, high, DESIGN)


def test_clipped_readings_fail():
    # Both detectors at the rail read alike and would imply the constant whatever the gain
    with pytest.raises(MeasurementError, match="lower the tone"):
        detector.implied_gain_db(0.4, 0.4, DESIGN)


@pytest.mark.parametrize("output, reference", [(5.1e-3, 5.1e-3), (149e-3, 149e-3), (5.1e-3, 149e-3),
                                               (149e-3, 5.1e-3)])
def test_readings_inside_the_law_pass(output, reference):
    expected = independent_gain_db(output, reference, DESIGN)
    assert detector.implied_gain_db(output, reference, DESIGN) == pytest.approx(expected, abs=1e-6)
