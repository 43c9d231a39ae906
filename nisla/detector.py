"""Power detector pair."""

import numpy as np
from scipy.constants import Boltzmann, elementary_charge, zero_Celsius
from scipy.optimize import brentq
from scipy.special import i0e

from nisla.constants import DESIGN
from nisla.errors import MeasurementError

# Law range of a reading, tone on less tone off, in volts
# Below 5 mV the meter's resolution and drift take more than 0.1 dB. 150 mV is a
# tap tone of about 41 mV: the detector_law bench at tt and 27 C reads 144 mV for
# 40 mV, where law_gain stands 3.4 % above its 10 mV fit. Further up the law
# bends, and from about 300 mV the followers' sinks run out of headroom and both
# readings clip.
RISE_MIN_V = 5e-3
RISE_MAX_V = 150e-3


def thermal_voltage(temperature_c):
    return Boltzmann * (temperature_c + zero_Celsius) / elementary_charge


def log_bessel(amplitude, temperature_c=DESIGN.temperature_c):
    """Vt*ln(I0(A/Vt)), the mean rise of an HBT emitter held at constant current.

    Written with i0e, which is exp(-x)*I0(x), so that large drives do not
    overflow.
    """
    vt = thermal_voltage(temperature_c)
    x = np.abs(np.asarray(amplitude, dtype=float)) / vt
    return vt * (np.log(i0e(x)) + x)


def rectified_rise(amplitude, constants=DESIGN):
    """Rise of DET_P - DET_N for a tone of the given amplitude at the tap."""
    return constants.law_gain * log_bessel(amplitude, constants.temperature_c)


def amplitude_from_rise(rise, constants=DESIGN):
    """Tap amplitude that raises DET_P - DET_N by rise volts."""
    if not np.isfinite(rise) or rise <= 0.0:
        raise MeasurementError(f"detector rise of {rise * 1e3:g} mV is not positive, "
                               f"so no tone reached the detector")

    # Bracket the root, since the law rises without bound
    vt = thermal_voltage(constants.temperature_c)
    high = vt
    for _ in range(60):
        if rectified_rise(high, constants) > rise:
            break
        high *= 2.0
    else:
        raise MeasurementError(f"no amplitude gives a detector rise of {rise:g} V")
    return brentq(lambda amplitude: rectified_rise(amplitude, constants) - rise,
                  0.0, high, xtol=1e-15, rtol=1e-12, maxiter=200)


def check_range(name, rise):
    """Reject a reading outside the law's range, with the way back into it."""
    if not np.isfinite(rise) or rise <= 0.0:
        raise MeasurementError(f"{name} detector rise of {rise * 1e3:g} mV is not positive, "
                               f"so no tone reached the detector")
    if rise < RISE_MIN_V:
        raise MeasurementError(f"{name} detector rise of {rise * 1e3:.3g} mV is below "
                               f"{RISE_MIN_V * 1e3:g} mV: raise the tone")
    if rise > RISE_MAX_V:
        raise MeasurementError(f"{name} detector rise of {rise * 1e3:.4g} mV is above "
                               f"{RISE_MAX_V * 1e3:g} mV, the top of the law: lower the tone")


def implied_gain_db(output_rise, reference_rise, constants=DESIGN):
    """Gain implied by the output and reference detectors, each tone on less tone off.

    G = 20*log10(A_output / A_reference) - ratio_db
    """
    check_range("output", output_rise)
    check_range("reference", reference_rise)
    output = amplitude_from_rise(output_rise, constants)
    reference = amplitude_from_rise(reference_rise, constants)
    return 20.0 * np.log10(output / reference) - constants.ratio_db
