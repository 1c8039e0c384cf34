"""Fits of the Verilog-A pixel model to transistor runs, and NETD from the model's outputs."""
import math

import numpy as np
from scipy.optimize import least_squares

from ustpixel.measure import MeasureError

BOLTZMANN = 1.380649e-23
STAGES = 4
FIT_SPAN_DB = 20.0


def resonator_gain(frequency, peak, centres, qualities):
    """Power gain of `peak` times a cascade of parallel RLC sections, each 1 at its own centre."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.ones_like(frequency, dtype=complex)
    for centre, quality in zip(centres, qualities):
        response = response / (1 + 1j * quality * (frequency / centre - centre / frequency))
    return peak * np.abs(response) ** 2


def fit_lna(frequency, gain, stages=STAGES):
    """Peak, centres and qualities of `stages` resonators fitted in dB to the gain's top 20 dB.

    Returns (peak, centres, qualities, rms_db, worst_db)."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=float)
    if frequency.size < 4 * stages or frequency.shape != gain.shape or np.any(np.diff(frequency) <= 0):
        raise MeasureError("LNA fit needs a rising sweep with one gain a point")
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise MeasureError("LNA fit needs a positive gain at every point")
    top = int(np.argmax(gain))
    band = gain >= gain[top] * 10 ** (-FIT_SPAN_DB / 10)
    if np.count_nonzero(band) < 2 * stages + 2:
        raise MeasureError("LNA fit: too few points within 20 dB of the peak")
    fitted, measured = frequency[band], 10 * np.log10(gain[band])

    def residue(parameters):
        centres, qualities = parameters[1::2] * 1e9, parameters[2::2]
        return 10 * np.log10(resonator_gain(fitted, 10 ** parameters[0], centres, qualities)) - measured

    # three spreads of starting centres about the peak; the best fit is kept
    best = None
    for spread in (0.03, 0.06, 0.1):
        start = [math.log10(gain[top])]
        for index in range(stages):
            start += [frequency[top] / 1e9 * (1 + spread * (index - (stages - 1) / 2)), 5.0]
        lower = [0.0] + [fitted[0] / 2e9, 0.5] * stages
        upper = [14.0] + [fitted[-1] * 2e-9, 60.0] * stages
        result = least_squares(residue, start, bounds=(lower, upper))
        if best is None or result.cost < best.cost:
            best = result
    parameters = best.x
    return (10 ** parameters[0], parameters[1::2] * 1e9, parameters[2::2],
            float(np.sqrt(np.mean(best.fun ** 2))), float(np.max(np.abs(best.fun))))


def settled(values):
    """Final value of an exponential approach from three equally spaced samples (Aitken).

    Returns (final, correction), the correction being what the extrapolation added to the
    last sample. A ratio outside 0 to 0.8 means no clean exponential, and the last sample
    stands with no correction."""
    if len(values) != 3 or not all(math.isfinite(value) for value in values):
        raise MeasureError("settling needs three finite samples")
    first, second, third = values
    if first == second:
        return third, 0.0
    ratio = (third - second) / (second - first)
    if not 0 < ratio < 0.8:
        return third, 0.0
    correction = (third - second) * ratio / (1 - ratio)
    return third + correction, correction


def square_law(low_power, low_change, high_power, high_change):
    """r and c of v = r P / (1 + c P) through two (power, change) points; c < 0 is expansion."""
    if not (0 < low_power < high_power and low_change > 0 and high_change > 0):
        raise MeasureError("square law needs two rising powers with positive changes")
    slope = (high_power / high_change - low_power / low_change) / (high_power - low_power)
    intercept = low_power / low_change - slope * low_power
    if not intercept > 0:
        raise MeasureError("square law: the two points give no positive small-signal responsivity")
    responsivity = 1 / intercept
    return responsivity, slope * responsivity


def video_law(change, gain, limit, soft, sharpness):
    """VOP - VON of the video stage for a change of DETN - DETP, as in models/ustpixel.va.

    A tanh of input scale `soft` gives the pair's gradual compression, and a clip of order
    `sharpness` holds the output under `limit`. The slope at zero is exactly `gain`."""
    drive = gain * soft * np.tanh(np.asarray(change, dtype=float) / soft)
    ratio = drive / limit
    return drive / (1 + (ratio * ratio + 1e-12) ** (0.5 * sharpness)) ** (1 / sharpness)


def fit_video_law(current, change, output, gain):
    """limit, soft and sharpness of video_law fitted to a DC sweep of the current drawn from DETP.

    The fit takes the side that the detector drives (DETN - DETP rising from rest) as far as
    the input still follows the current, because past that the detector's pair saturates and
    the points crowd at the end. Returns (limit, soft, sharpness, worst residue in V, lowest
    output on the other side)."""
    current, change, output = (np.asarray(values, dtype=float) for values in (current, change, output))
    if current.size < 20 or not (current.shape == change.shape == output.shape) or np.any(np.diff(current) <= 0):
        raise MeasureError("video fit needs a rising current sweep with one input and output a point")
    if not (np.all(np.isfinite(change)) and np.all(np.isfinite(output)) and gain > 0):
        raise MeasureError("video fit needs finite points and a positive small-signal gain")
    if not current[0] < 0 < current[-1]:
        raise MeasureError("video fit: the sweep must cross zero current")
    change = change - np.interp(0.0, current, change)
    output = output - np.interp(0.0, current, output)

    follows = np.gradient(change, current)
    at_rest = np.interp(0.0, current, follows)
    if not at_rest > 0:
        raise MeasureError("video fit: DETN - DETP does not rise with the current drawn from DETP")
    driving = current >= 0
    driven = driving & (np.cumsum(driving & (follows <= 0.5 * at_rest)) == 0)
    fitted, measured = change[driven], output[driven]
    if fitted.size < 10 or not np.all(np.diff(fitted) > 0):
        raise MeasureError("video fit: too few points on the driven side")
    top = float(np.max(measured))
    if not top > 0:
        raise MeasureError("video fit: the output does not rise with the input")
    if fitted[-1] * gain < 1.2 * top:
        raise MeasureError("video fit: the sweep stops short of the clip")

    def residue(parameters):
        return video_law(fitted, gain, *parameters) - measured

    result = least_squares(residue, [top, 1.0, 10.0], bounds=([0.2 * top, 0.05, 2.0], [5 * top, 20.0, 60.0]))
    limit, soft, sharpness = (float(value) for value in result.x)
    return limit, soft, sharpness, float(np.max(np.abs(result.fun))), float(np.min(output[current < 0]))


def white_and_flicker(frequency, noise, white_at, flicker_at):
    """White density (V2/Hz) at white_at and the 1/f corner from the density at flicker_at."""
    frequency, noise = np.asarray(frequency, dtype=float), np.asarray(noise, dtype=float)
    if frequency.size < 2 or frequency.shape != noise.shape or np.any(np.diff(frequency) <= 0) or np.any(noise <= 0):
        raise MeasureError("noise fit needs a rising sweep of positive densities")
    if not (frequency[0] <= flicker_at < white_at <= frequency[-1]):
        raise MeasureError("noise fit: the two frequencies lie outside the sweep")
    density = np.exp(np.interp(np.log([flicker_at, white_at]), np.log(frequency), np.log(noise ** 2)))
    white = float(density[1])
    corner = max(float(density[0]) / white - 1, 0.0) * flicker_at
    return white, corner


def netd(output_noise, video_noise, responsivity, bandwidth, integration):
    """NETD and its radiometric and video parts, NEP / (k B sqrt(2 tau)) for each.

    output_noise is the model's whole output density (V/rtHz) at 1/(2 tau), self-mixing
    included, video_noise the same without it, responsivity in V/W at the antenna."""
    if not (output_noise > 0 and video_noise > 0 and responsivity > 0 and bandwidth > 0 and integration > 0):
        raise MeasureError("NETD needs positive noise, responsivity, bandwidth and integration time")
    if video_noise > output_noise * (1 + 1e-9):
        raise MeasureError("NETD: the noise without self-mixing exceeds the whole noise")
    scale = BOLTZMANN * bandwidth * math.sqrt(2 * integration) * responsivity
    radiometric = math.sqrt(max(output_noise ** 2 - video_noise ** 2, 0.0))
    return output_noise / scale, radiometric / scale, video_noise / scale


def radiometer_equation(system_temperature, bandwidth, integration):
    """Ideal total-power radiometer resolution, Tsys / sqrt(B tau)."""
    if not (system_temperature > 0 and bandwidth > 0 and integration > 0):
        raise MeasureError("radiometer equation needs positive arguments")
    return system_temperature / math.sqrt(bandwidth * integration)
