"""Figures the project computes itself from ngspice data: stability, noise figure, noise
bandwidth, delivered power, ringing and settling time."""
import cmath
import math
import numbers

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


class MeasureError(ValueError):
    """Input that can't give a figure: missing, garbled or without the event looked for."""


def read_columns(path):
    """A wrdata file written with wr_vecnames and wr_singlescale, as {name: array}.

    Complex vectors come as two columns of one name (real, imaginary) and are joined."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    names = lines[0]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(columns, name):
    if name not in columns:
        raise MeasureError(f"no column '{name}' (have {', '.join(columns)})")
    return columns[name]


def edwards_sinsky_mu(s11, s12, s21, s22):
    """mu = (1 - |S11|^2) / (|S22 - conj(S11) Delta| + |S12 S21|); above 1 means unconditionally stable."""
    s11, s12, s21, s22 = (np.asarray(value, dtype=complex) for value in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def maximum_gain(s11, s12, s21, s22):
    """(gain in dB, k, |Delta|, unconditionally stable) of a two-port at one frequency.

    The gain is MAG = |S21/S12| (k - sqrt(k^2 - 1)) where k > 1 and |Delta| < 1, and MSG = |S21/S12|
    elsewhere."""
    parameters = []
    for name, value in zip(("S11", "S12", "S21", "S22"), (s11, s12, s21, s22)):
        if isinstance(value, bool) or not isinstance(value, numbers.Number):
            raise MeasureError(f"maximum_gain: {name} = {value!r} is not a number")
        value = complex(value)
        if not cmath.isfinite(value):
            raise MeasureError(f"maximum_gain: {name} = {value} is not finite")
        parameters.append(value)
    s11, s12, s21, s22 = parameters
    if s12 == 0 or s21 == 0:
        raise MeasureError("maximum_gain: S12 or S21 is zero, so neither MAG nor MSG is defined")

    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    stable = k > 1 and abs(delta) < 1
    gain = abs(s21) / abs(s12)
    if stable:
        gain *= k - math.sqrt(k * k - 1)
    return 10 * math.log10(gain), k, abs(delta), stable


def least(frequency, values):
    """(least value, its frequency); raises on empty or unequal inputs."""
    frequency, values = np.asarray(frequency, dtype=float), np.asarray(values, dtype=float)
    if frequency.size == 0 or frequency.shape != values.shape:
        raise MeasureError("least: empty or mismatched sweep")
    index = int(np.argmin(values))
    return float(values[index]), float(frequency[index])


def noise_figure_db(input_noise, source_ohms):
    """IEEE noise figure from the input-referred noise density (V/rtHz) of a source
    resistor that was held at 290 K during the .noise run."""
    if not (input_noise > 0 and source_ohms > 0):
        raise MeasureError("noise figure needs positive noise and source resistance")
    return 10 * math.log10(input_noise ** 2 / (4 * BOLTZMANN * T0 * source_ohms))


def transducer_gain(v_load, i_load, v_source, source_ohms):
    """Power delivered into a load, 1/2 Re{V I*}, over the source's available power |Vs|^2 / 8 Rs."""
    delivered = 0.5 * np.real(np.asarray(v_load) * np.conj(np.asarray(i_load)))
    available = np.abs(np.asarray(v_source)) ** 2 / (8 * source_ohms)
    return delivered / available


def interpolate(frequency, values, at):
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(at, frequency, np.asarray(values, dtype=float)))


def noise_bandwidth(frequency, gain):
    """Radiometric noise bandwidth (integral of G)^2 / integral of G^2, with G the linear power gain."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=float)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0) or np.any(gain < 0):
        raise MeasureError("noise bandwidth needs a rising sweep of non-negative gain")
    first = np.trapezoid(gain, frequency)
    second = np.trapezoid(gain ** 2, frequency)
    if second <= 0:
        raise MeasureError("noise bandwidth of a zero gain")
    return first ** 2 / second


def noise_power(frequency, noise_voltage, conductance):
    """Noise power delivered into a load: integral of vn^2 Re{Y} over the sweep, vn in V/rtHz."""
    frequency = np.asarray(frequency, dtype=float)
    noise_voltage, conductance = np.asarray(noise_voltage, dtype=float), np.asarray(conductance, dtype=float)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0) or not frequency.shape == noise_voltage.shape == conductance.shape:
        raise MeasureError("noise power needs a rising sweep with one value a point")
    if np.any(noise_voltage < 0) or np.any(conductance < 0):
        raise MeasureError("noise power: negative noise density or load conductance")
    return float(np.trapezoid(noise_voltage ** 2 * conductance, frequency))


def bandwidth_3db(frequency, magnitude):
    """First frequency at which a low-pass magnitude falls 3 dB below its first point."""
    frequency, magnitude = np.asarray(frequency, dtype=float), np.abs(np.asarray(magnitude))
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or not magnitude[0] > 0:
        raise MeasureError("bandwidth: needs a rising sweep from a non-zero point")
    level = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if below.size == 0:
        raise MeasureError("bandwidth: the response never falls 3 dB inside the sweep")
    index = below[0]
    # interpolate in log frequency between the two points around the crossing
    low, high = math.log(frequency[index - 1]), math.log(frequency[index])
    fraction = (magnitude[index - 1] - level) / (magnitude[index - 1] - magnitude[index])
    return math.exp(low + fraction * (high - low))


def peak(frequency, values):
    """(largest value, its frequency)."""
    value, at = least(frequency, -np.asarray(values, dtype=float))
    return -value, at


def delivered_power(time, voltage, current, frequency, start, stop):
    """Mean of v i over the whole carrier periods between start and stop, which is 1/2 Re{V I*} for a CW tone."""
    return window_mean(time, np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float), start, stop, frequency)


def tone_power(time, voltage, current, frequency, start, stop):
    """1/2 Re{V I*} of the one tone at frequency between start and stop, where other tones may sit.

    V and I come from a Hann-weighted lock-in on the samples themselves, whose leakage from a
    tone ten or more bins away is under 1e-3 of its amplitude."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if not (frequency > 0 and stop > start and start >= time[0] and stop <= time[-1] + 1e-15) or np.count_nonzero(inside) < 16:
        raise MeasureError("tone power: the window lies outside the data")
    grid = time[inside]
    weight = 0.5 - 0.5 * np.cos(2 * np.pi * (grid - start) / (stop - start))
    reference = weight * np.exp(-2j * np.pi * frequency * grid)
    norm = np.trapezoid(weight, grid)
    phasors = [2 * np.trapezoid(reference * np.asarray(value, dtype=float)[inside], grid) / norm for value in (voltage, current)]
    return float(0.5 * np.real(phasors[0] * np.conj(phasors[1])))


def window_mean(time, signal, start, stop, frequency):
    """Mean of a signal over the whole carrier periods between start and stop, so the ripple averages out."""
    time = np.asarray(time, dtype=float)
    periods = math.floor((stop - start) * frequency)
    if periods < 1 or start < time[0] or start + periods / frequency > time[-1] + 1e-15:
        raise MeasureError("window mean: the window holds no whole carrier period of data")
    end = start + periods / frequency
    grid = np.linspace(start, end, periods * 64 + 1)
    return float(np.trapezoid(np.interp(grid, time, signal), grid) / (end - start))


def ringing_swing(time, signal, start, stop, piece=None):
    """Peak-to-peak swing in a window once its slow settling is taken out: the window, or each
    of its pieces of about piece seconds, less its own fitted cubic.

    A cubic over 0.5 ns keeps every tone from 4 GHz up and over 0.1 ns every tone from 20 GHz
    up, while a straight line leaves the curvature of an RC settling of a few tenths of a
    nanosecond, such as a CB base's."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or np.any(np.diff(time) <= 0):
        raise MeasureError("ringing: needs a rising time axis with one value a point")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("ringing: values that are not finite")
    if not (stop > start and time[0] <= start and stop <= time[-1] + 1e-15):
        raise MeasureError(f"ringing: the window {start:g} to {stop:g} s lies outside the data")
    count = 1 if piece is None else max(1, round((stop - start) / piece))
    edges = np.linspace(start, stop, count + 1)
    residuals = []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (time >= low) & (time <= high)
        if np.count_nonzero(inside) < 16:
            raise MeasureError("ringing: a window holds too few samples")
        grid, values = time[inside], signal[inside]

        # Fit on an even grid, so that the solver's shorter steps around an edge don't weigh more
        even = np.linspace(grid[0], grid[-1], grid.size)
        scale = high - low
        settling = np.polyfit((even - low) / scale, np.interp(even, grid, values), 3)
        residuals.append(values - np.polyval(settling, (grid - low) / scale))
    return float(np.ptp(np.concatenate(residuals)))


def early_swing(time, signal, early, piece=None):
    """The ringing swing in the early window, which must stand clear of the data's rounding."""
    swing = ringing_swing(time, signal, *early, piece)
    inside = (np.asarray(time, dtype=float) >= early[0]) & (np.asarray(time, dtype=float) <= early[1])
    if not swing > 1e-9 * np.max(np.abs(np.asarray(signal, dtype=float)[inside])):
        raise MeasureError("ringing: nothing moves in the early window")
    return swing


def ringing_ratio(time, signal, early, late, piece=None):
    """Ringing in the late window over that in the early one; above 1 means growing."""
    return ringing_swing(time, signal, *late, piece) / early_swing(time, signal, early, piece)


def decay_time(ratio, spacing):
    """Exponential decay time that takes a swing down to ratio of itself over spacing seconds."""
    if not (0 <= ratio < 1 and spacing > 0):
        raise MeasureError(f"decay time: a ratio of {ratio:g} over {spacing:g} s is no decay")
    return spacing / math.log(1 / ratio) if ratio > 0 else 0.0


def settling_swings(time, signal, early, late):
    """(early, late, late first half, late second half) ringing swings of a node that settles
    slowly, each window's own cubic taken out."""
    middle = (late[0] + late[1]) / 2
    return (early_swing(time, signal, early), ringing_swing(time, signal, *late),
            ringing_swing(time, signal, late[0], middle), ringing_swing(time, signal, middle, late[1]))


def settling_index(early, late, first, second, falling=0.5, small=1e-4):
    """Under 1 when the late swing is falling (second half under falling times the first) or is
    under small times the early swing; the lesser of the two ratios, each to its own bound."""
    swings = (early, late, first, second)
    if not all(math.isfinite(value) and value >= 0 for value in swings):
        raise MeasureError(f"settling index: swings {swings} are not all finite and non-negative")
    if not early > 0:
        raise MeasureError("settling index: nothing moves in the early window")
    against_early = late / early / small
    if first > 0:
        return min(second / first / falling, against_early)
    return against_early if second > 0 else 0.0


def largest(values):
    """(name, value) of the largest in a {name: value}; raises on none or on a value that is not a number."""
    if not values:
        raise MeasureError("largest: no values")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise MeasureError(f"largest: {name} = {value!r} is not a finite number")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def falling_edge(time, signal, threshold):
    """Time of the first crossing of threshold from above."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    above = signal > threshold
    for index in range(1, len(signal)):
        if above[index - 1] and not above[index]:
            fraction = (signal[index - 1] - threshold) / (signal[index - 1] - signal[index])
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    raise MeasureError("no falling edge through the threshold")


def settling_time(time, signal, start, final_window, band=None, relative=None):
    """Time after start at which the signal last lies outside its band about the final value.

    The final value is the mean over the last final_window seconds, and the band is either
    absolute (band) or a share of the final value's magnitude (relative).  Returns
    (time, final); the time is 0 when the signal never leaves the band after start."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.size < 2 or time.shape != signal.shape or np.any(np.diff(time) < 0) or not time[0] <= start < time[-1]:
        raise MeasureError("settling: start outside a rising time axis")
    tail = time >= time[-1] - final_window
    if np.count_nonzero(tail) < 2 or time[-1] - final_window <= start:
        raise MeasureError("settling: no settled window after start")
    final = float(np.mean(signal[tail]))
    if (band is None) == (relative is None):
        raise MeasureError("settling: give either an absolute or a relative band")
    width = band if band is not None else relative * abs(final)
    if not width > 0:
        raise MeasureError("settling: the band must be positive")
    after = time >= start
    outside = np.flatnonzero(after & (np.abs(signal - final) > width))
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if time[last] >= time[-1] - final_window:
        raise MeasureError("settling: still outside the band in the final window")
    # leaves the band between this sample and the next
    following = last + 1
    excess0 = abs(signal[last] - final) - width
    excess1 = abs(signal[following] - final) - width
    fraction = excess0 / (excess0 - excess1) if excess0 != excess1 else 0.0
    return float(time[last] + fraction * (time[following] - time[last]) - start), final


def step_response(time, signal, edge, final_window, band=0.05):
    """(overshoot, settling time) of a step that starts at edge: the largest excursion past the
    final value as a share of the step, and the time after edge at which the signal last lies
    outside band times the step about its final value."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.size < 4 or time.shape != signal.shape or np.any(np.diff(time) < 0) or not time[0] < edge < time[-1]:
        raise MeasureError("step response: the edge lies outside a rising time axis")
    before = time < edge
    if np.count_nonzero(before) < 2:
        raise MeasureError("step response: nothing before the edge")
    start = float(signal[before][-1])
    tail = time >= time[-1] - final_window
    if np.count_nonzero(tail) < 2 or time[-1] - final_window <= edge:
        raise MeasureError("step response: no settled window after the edge")
    final = float(np.mean(signal[tail]))
    step = final - start
    if not abs(step) > 0:
        raise MeasureError("step response: the signal does not step")
    after = signal[time >= edge]
    overshoot = max(float(np.max((after - final) / step)), 0.0)
    settle = settling_time(time, signal, edge, final_window, band=band * abs(step))[0]
    return overshoot, settle
