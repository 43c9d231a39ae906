"""HBT square-law detector."""

import numpy as np
from scipy.constants import Boltzmann, elementary_charge, zero_Celsius
from scipy.optimize import brentq
from scipy.special import i0e

from nisla.constants import DESIGN, REFERENCE_OHM
from nisla.errors import MeasurementError
from nisla.power import load_power_dbm


def thermal_voltage(temperature_c):
    return Boltzmann * (temperature_c + zero_Celsius) / elementary_charge


def rectified_shift(amplitude, temperature_c=DESIGN.temperature_c):
    """Rise of the mean emitter voltage for a base tone of the given amplitude.

    The emitter current is held constant, so the mean of exp(v/Vt) is held
    too, and the emitter rises by Vt*ln(I0(A/Vt)). Written with i0e, which
    is exp(-x)*I0(x), so that large drives do not overflow.
    """
    vt = thermal_voltage(temperature_c)
    x = np.abs(np.asarray(amplitude, dtype=float)) / vt
    return vt * (np.log(i0e(x)) + x)


def amplitude_from_shift(shift, temperature_c=DESIGN.temperature_c):
    """Base tone amplitude that raises the emitter by shift volts."""
    if not np.isfinite(shift) or shift <= 0.0:
        raise MeasurementError(f"detector rise of {shift * 1e3:g} mV is not positive, "
                               f"so no tone reached the detector")

    # Bracket the root, since the law stays below the amplitude and rises without bound
    high = max(shift, thermal_voltage(temperature_c))
    for _ in range(60):
        if rectified_shift(high, temperature_c) > shift:
            break
        high *= 2.0
    else:
        raise MeasurementError(f"no amplitude gives a detector rise of {shift:g} V")
    return brentq(lambda amplitude: rectified_shift(amplitude, temperature_c) - shift,
                  0.0, high, xtol=1e-15, rtol=1e-12, maxiter=200)


def output_amplitude(detector_delta, constants=DESIGN):
    """RFOUT amplitude from the difference DET_P minus DET_N, tone on less tone off."""
    # Undo the follower and the tap
    base_amplitude = amplitude_from_shift(detector_delta / constants.follower_gain,
                                          constants.temperature_c)
    return base_amplitude / constants.tap_ratio


def implied_gain_db(detector_delta, tone_dbm, constants=DESIGN):
    """Gain from the coupled tone to RFOUT implied by the detector reading."""
    output_dbm = float(load_power_dbm(output_amplitude(detector_delta, constants), REFERENCE_OHM))
    return output_dbm - (tone_dbm + constants.coupling_db)
