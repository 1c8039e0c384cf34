"""The readout's gain calibration: the highest code whose noise rise at the video output stays within V_cal."""
import math

import numpy as np

from ustpixel.measure import MeasureError

# the rise that the readout allows over its stages-off baseline, V
V_CAL = 0.1
TOP_CODE = 63


def rises(powers, responsivity):
    """Rise of VOP - VON over code 0 at each code, from the noise power into the balun (W) and
    the detector-and-video responsivity per delivered watt (V/W)."""
    if not isinstance(powers, dict) or 0 not in powers:
        raise MeasureError("calibration: the noise powers must include code 0, the baseline")
    if not (isinstance(responsivity, (int, float)) and math.isfinite(responsivity) and responsivity > 0):
        raise MeasureError(f"calibration: responsivity {responsivity!r} is not a positive number")
    for code, power in powers.items():
        if not (isinstance(code, int) and 0 <= code <= TOP_CODE):
            raise MeasureError(f"calibration: code {code!r} is outside 0 to {TOP_CODE}")
        if not (isinstance(power, (int, float)) and math.isfinite(power) and power >= 0):
            raise MeasureError(f"calibration: noise power {power!r} at code {code} is not a non-negative number")
    baseline = powers[0]
    return {code: (power - baseline) * responsivity for code, power in sorted(powers.items())}


def pick(powers, responsivity, v_cal=V_CAL):
    """The highest code at which the rise stays within v_cal, scanning down from the top code.

    Every code from the top down to the one picked must have been simulated, so that no
    higher code that passes can have been missed."""
    rise = rises(powers, responsivity)
    for code in range(TOP_CODE, -1, -1):
        if code not in rise:
            raise MeasureError(f"calibration: code {code} was not simulated")
        if rise[code] <= v_cal:
            return code
    raise MeasureError("calibration: no code, not even 0, stays within V_cal")


TRANSIENT_STEP = 0.25e-12


def noise_centre(frequency, noise_voltage, conductance):
    """Power-weighted mean frequency of the noise delivered into a load, vn^2 Re{Y} over the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    noise_voltage, conductance = np.asarray(noise_voltage, dtype=float), np.asarray(conductance, dtype=float)
    if frequency.size < 3 or not frequency.shape == noise_voltage.shape == conductance.shape or np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise centre: needs a rising sweep with one value a point")
    density = noise_voltage ** 2 * conductance
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("noise centre: negative or non-finite noise density")
    total = np.trapezoid(density, frequency)
    if not total > 0:
        raise MeasureError("noise centre: no noise power in the sweep")
    return float(np.trapezoid(frequency * density, frequency) / total)


def prewarped(frequency, step=TRANSIENT_STEP):
    """The drive frequency that the trapezoidal rule at a fixed step answers as `frequency`."""
    if not (frequency > 0 and step > 0 and math.pi * frequency * step < math.pi / 2):
        raise MeasureError(f"prewarp: {frequency!r} Hz is outside what a {step!r} s step can carry")
    return math.atan(math.pi * frequency * step) / (math.pi * step)
