"""Sine power in a resistance."""

import numpy as np

from nisla.constants import REFERENCE_OHM


def dbm(watts):
    return 10.0 * np.log10(np.asarray(watts) / 1e-3)


def available_power_dbm(emf_amplitude, resistance=REFERENCE_OHM):
    """Available power of a sine source of EMF amplitude E behind resistance."""
    return dbm(np.asarray(emf_amplitude) ** 2 / (8.0 * resistance))


def load_power_dbm(amplitude, resistance=REFERENCE_OHM):
    """Power of a sine of amplitude V across a load resistance."""
    return dbm(np.asarray(amplitude) ** 2 / (2.0 * resistance))
