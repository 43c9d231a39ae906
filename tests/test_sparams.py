"""S-parameter figure tests."""

import numpy as np
import pytest
import skrf

from nisla import sparams
from nisla.errors import MeasurementError
from nisla.touchstone import read_s2p

SWEEP = np.array([0.1e9, 5e9, 9e9, 10e9, 11e9, 11.1e9, 20e9, 40e9])


def network(s21_db=16.0, s11_db=-12.0, s12=0.01, s22=0.2):
    """A sweep with flat, well-behaved values, to be edited point by point."""
    s = np.zeros((len(SWEEP), 2, 2), dtype=complex)
    s[:, 0, 0] = 10 ** (s11_db / 20) * np.exp(0.3j)
    s[:, 1, 0] = 10 ** (s21_db / 20) * np.exp(-1.1j)
    s[:, 0, 1] = s12 * np.exp(0.7j)
    s[:, 1, 1] = s22 * np.exp(-0.4j)
    return s


def test_rollett_k_and_mu_by_hand():
    s = np.zeros((2, 2, 2), dtype=complex)

    # Set a matched two-port with S21 = 1 and S12 = 0.8, so K = 1.64/1.6 and mu = 1/0.8
    s[0, 1, 0], s[0, 0, 1] = np.exp(-2.1j), 0.8 * np.exp(0.8j)

    # Set real values S11 0.5, S21 2, S12 0.1, S22 0.2: K = 0.72/0.4 and mu = 0.75/0.45
    s[1] = [[0.5, 0.1], [2.0, 0.2]]

    assert sparams.rollett_k(s) == pytest.approx([1.025, 1.8], rel=1e-12)
    assert sparams.stability_mu(s) == pytest.approx([1.25, 0.75 / 0.45], rel=1e-12)


def test_rollett_k_agrees_with_scikit_rf(cases):
    _, s = read_s2p(cases / "amplifier.s2p")
    network_k = skrf.Network(str(cases / "amplifier.s2p")).stability
    assert sparams.rollett_k(s) == pytest.approx(network_k, rel=1e-9)


def test_unilateral_point_has_infinite_k():
    s = network()
    s[3, 0, 1] = 0.0
    k = sparams.rollett_k(s)
    assert np.isinf(k[3]) and np.all(np.isfinite(np.delete(k, 3)))
    assert sparams.figures(SWEEP, s)["k_min"] == pytest.approx(np.min(np.delete(k, 3)), rel=1e-12)


@pytest.mark.parametrize("order", [(15.0, 17.0), (17.0, 15.0)])
def test_s21_min_either_order(order):
    s = network()
    s[2, 1, 0] = 10 ** (order[0] / 20)
    s[4, 1, 0] = 10 ** (order[1] / 20)
    assert sparams.figures(SWEEP, s)["s21_min_db"] == pytest.approx(15.0, abs=1e-9)


@pytest.mark.parametrize("order", [(-9.0, -12.5), (-12.5, -9.0)])
def test_s11_max_either_order(order):
    s = network()
    s[2, 0, 0] = 10 ** (order[0] / 20)
    s[4, 0, 0] = 10 ** (order[1] / 20)
    assert sparams.figures(SWEEP, s)["s11_max_db"] == pytest.approx(-9.0, abs=1e-9)


@pytest.mark.parametrize("low, high", [(0, 7), (7, 0)])
def test_stability_minimum_either_order(low, high):
    s = network()

    # Make one end of the sweep barely stable and the other less so, K 1.025 and 1.8
    s[low] = [[0, 0.8], [1.0, 0]]
    s[high] = [[0.5, 0.1], [2.0, 0.2]]

    result = sparams.figures(SWEEP, s)
    assert result["k_min"] == pytest.approx(1.025, rel=1e-9)
    assert result["mu_min"] == pytest.approx(1.25, rel=1e-9)


def test_band_edges_are_included():
    s = network()

    # Put the worst in-band values on the 11 GHz edge, and worse ones just outside
    s[4, 1, 0], s[4, 0, 0] = 10 ** (15.2 / 20), 10 ** (-8.1 / 20)
    s[5, 1, 0], s[5, 0, 0] = 10 ** (10.0 / 20), 10 ** (-3.0 / 20)

    result = sparams.figures(SWEEP, s)
    assert result["s21_min_db"] == pytest.approx(15.2, abs=1e-9)
    assert result["s11_max_db"] == pytest.approx(-8.1, abs=1e-9)


def test_spot_gain_interpolates_in_decibels():
    frequency = np.array([9.5e9, 10.5e9])
    s = np.zeros((2, 2, 2), dtype=complex)
    s[:, 1, 0] = [10 ** (16.5 / 20), -(10 ** (16.8 / 20))]
    assert sparams.s21_db_at(frequency, s, 10e9) == pytest.approx(16.65, abs=1e-9)


def test_short_sweep_fails():
    s = network()
    with pytest.raises(MeasurementError, match="does not cover 0.1 to 40 GHz"):
        sparams.figures(SWEEP[:-1], s[:-1])


def test_spot_outside_sweep_fails():
    s = network()
    with pytest.raises(MeasurementError, match="outside the sweep"):
        sparams.s21_db_at(SWEEP[3:], s[3:], 9e9)
