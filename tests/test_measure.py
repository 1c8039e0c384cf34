import math

import numpy as np
import pytest

from ustpixel import measure

K = measure.BOLTZMANN


# stability factor

def test_mu_of_unilateral_two_port_is_one_over_s22():
    assert measure.edwards_sinsky_mu(0.25, 0.0, 3.0, 0.5) == pytest.approx(2.0)


def test_mu_tells_the_ports_apart():
    assert measure.edwards_sinsky_mu(0.5, 0.0, 3.0, 0.25) == pytest.approx(4.0)


def test_mu_of_a_matched_attenuator():
    assert measure.edwards_sinsky_mu(0, 0.5, 0.5, 0) == pytest.approx(4.0)


def test_mu_below_one_for_a_reflection_gain():
    assert measure.edwards_sinsky_mu(1.2, 0.0, 2.0, 0.5) < 0


def test_least_in_both_orders():
    frequency = [1e9, 2e9, 3e9]
    assert measure.least(frequency, [1.3, 1.1, 1.2]) == (1.1, 2e9)
    assert measure.least(frequency[::-1], [1.2, 1.1, 1.3]) == (1.1, 2e9)
    assert measure.least(frequency, [1.05, 1.2, 1.3]) == (1.05, 1e9)
    assert measure.least(frequency, [1.3, 1.2, 1.05]) == (1.05, 3e9)


def test_least_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.least([], [])
    with pytest.raises(measure.MeasureError):
        measure.least([1.0, 2.0], [1.0])


# maximum available and stable gain

def test_mag_of_a_matched_two_port():
    # k = 2.6, so MAG = 20 (2.6 - 2.4) = 4
    gain_db, k, delta, stable = measure.maximum_gain(0, 0.1, 2, 0)
    assert stable
    assert k == pytest.approx(2.6)
    assert delta == pytest.approx(0.2)
    assert gain_db == pytest.approx(10 * math.log10(4))


def _conjugate_match_gain(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    reflections = []
    for own, other in ((s11, s22), (s22, s11)):
        b = 1 + abs(own) ** 2 - abs(other) ** 2 - abs(delta) ** 2
        c = own - delta * other.conjugate()
        reflections.append((b - math.sqrt(b * b - 4 * abs(c) ** 2)) / (2 * c))
    source, load = reflections
    loop = (1 - s11 * source) * (1 - s22 * load) - s12 * s21 * source * load
    return abs(s21) ** 2 * (1 - abs(source) ** 2) * (1 - abs(load) ** 2) / abs(loop) ** 2


def test_mag_equals_the_transducer_gain_of_a_simultaneous_conjugate_match():
    cell = (-0.3372 - 0.4880j, 0.00098 + 0.01073j, 1.5988 + 1.6039j, 0.5934 - 0.7092j)
    gain_db, k, delta, stable = measure.maximum_gain(*cell)
    assert stable and k > 1.5
    assert gain_db == pytest.approx(10 * math.log10(_conjugate_match_gain(*cell)), abs=1e-9)
    assert measure.edwards_sinsky_mu(*cell) > 1


def test_msg_where_k_is_below_one():
    gain_db, k, delta, stable = measure.maximum_gain(0.9, 0.1, 3, 0.9)
    assert not stable
    assert k == pytest.approx((1 - 0.81 - 0.81 + 0.51 ** 2) / 0.6)
    assert gain_db == pytest.approx(10 * math.log10(30))
    assert measure.edwards_sinsky_mu(0.9, 0.1, 3, 0.9) < 1


def test_msg_where_k_exceeds_one_but_delta_does_too():
    # |S12 S21| = 1.2 gives k = 1.017 with |Delta| = 1.2
    gain_db, k, delta, stable = measure.maximum_gain(0, 0.6, 2, 0)
    assert k > 1 and delta == pytest.approx(1.2)
    assert not stable
    assert gain_db == pytest.approx(10 * math.log10(2 / 0.6))
    assert measure.edwards_sinsky_mu(0, 0.6, 2, 0) < 1


@pytest.mark.parametrize("parameters", [
    (0.1, float("nan"), 2, 0.1),
    (0.1, 0.1, complex(float("inf"), 0), 0.1),
    (0.1, None, 2, 0.1),
    ("0.1", 0.1, 2, 0.1),
    (0.1, 0.1, 2, True),
    (0.1, 0, 2, 0.1),
    (0.1, 0.1, 0j, 0.1),
])
def test_maximum_gain_refuses_garbled_input(parameters):
    with pytest.raises(measure.MeasureError):
        measure.maximum_gain(*parameters)


def test_peak_in_both_orders():
    assert measure.peak([1, 2, 3], [5, 9, 7]) == (9, 2)
    assert measure.peak([1, 2, 3], [7, 5, 9]) == (9, 3)


# noise figure

def test_noiseless_amplifier_has_0_db():
    noise = math.sqrt(4 * K * 290 * 50)
    assert measure.noise_figure_db(noise, 50) == pytest.approx(0.0, abs=1e-9)


def test_doubled_noise_power_is_3_db():
    noise = math.sqrt(2 * 4 * K * 290 * 50)
    assert measure.noise_figure_db(noise, 50) == pytest.approx(3.0103, abs=1e-3)


def test_noise_figure_refuses_nonsense():
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db(0.0, 50)
    with pytest.raises(measure.MeasureError):
        measure.noise_figure_db(1e-9, -50)


# gain and bandwidth

def test_matched_load_takes_the_available_power():
    source = 1.0
    load = source / 2
    assert measure.transducer_gain(load, load / 50, source, 50) == pytest.approx(1.0)


def test_reactive_load_takes_nothing_and_a_reversed_current_reads_negative():
    assert measure.transducer_gain(0.5, 1j * 0.01, 1.0, 50) == pytest.approx(0.0, abs=1e-12)
    assert measure.transducer_gain(0.5, -0.01, 1.0, 50) < 0


def test_noise_bandwidth_of_a_rectangle_is_its_width():
    frequency = np.linspace(100e9, 200e9, 100001)
    gain = np.where((frequency >= 135e9) & (frequency <= 145e9), 1000.0, 0.0)
    assert measure.noise_bandwidth(frequency, gain) == pytest.approx(10e9, rel=2e-3)


def test_noise_bandwidth_of_a_triangle_is_three_quarters_of_its_base():
    frequency = np.linspace(120e9, 160e9, 40001)
    gain = np.maximum(0.0, 1 - np.abs(frequency - 140e9) / 10e9)
    assert measure.noise_bandwidth(frequency, gain) == pytest.approx(15e9, rel=1e-3)


def test_noise_bandwidth_refuses_a_falling_sweep():
    with pytest.raises(measure.MeasureError):
        measure.noise_bandwidth([3.0, 2.0, 1.0], [1.0, 1.0, 1.0])


def test_interpolate_outside_the_sweep_fails():
    with pytest.raises(measure.MeasureError):
        measure.interpolate([1e9, 2e9], [1, 2], 3e9)


# delivered power

def test_delivered_power_of_a_phase_shifted_tone():
    frequency = 140e9
    time = np.arange(0, 2e-9, 0.25e-12)
    voltage = 0.2 * np.sin(2 * np.pi * frequency * time)
    current = 0.01 * np.sin(2 * np.pi * frequency * time - math.pi / 3)
    power = measure.delivered_power(time, voltage, current, frequency, 0.5e-9, 1.9e-9)
    assert power == pytest.approx(0.5 * 0.2 * 0.01 * 0.5, rel=2e-3)


def test_delivered_power_needs_a_whole_period():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.delivered_power(time, time, time, 140e9, 0.5e-9, 0.502e-9)
    with pytest.raises(measure.MeasureError):
        measure.delivered_power(time, time, time, 140e9, 0.9e-9, 1.2e-9)


def test_window_mean_removes_the_ripple():
    time = np.arange(0, 1e-9, 0.1e-12)
    signal = 0.3 + 0.05 * np.sin(2 * np.pi * 280e9 * time)
    assert measure.window_mean(time, signal, 0.1e-9, 0.9e-9, 140e9) == pytest.approx(0.3, abs=1e-5)


# settling

def _step(tau, rising=True):
    time = np.linspace(0, 5e-6, 50001)
    edge = 2e-6
    response = np.where(time < edge, 0.0, 1 - np.exp(-(time - edge) / tau))
    return time, (100e-6 * response if rising else 100e-6 * (1 - response) + 5e-6), edge


def test_first_order_settles_to_one_percent_in_4_6_tau():
    time, signal, edge = _step(100e-9)
    settled, final = measure.settling_time(time, signal, edge, 0.3e-6, relative=0.01)
    assert settled == pytest.approx(100e-9 * math.log(100), rel=5e-3)
    assert final == pytest.approx(100e-6, rel=1e-6)


def test_falling_response_and_absolute_band():
    time, signal, edge = _step(50e-9, rising=False)
    settled, final = measure.settling_time(time, signal, edge, 0.3e-6, band=1e-6)
    assert final == pytest.approx(5e-6, rel=1e-6)
    assert settled == pytest.approx(50e-9 * math.log(100), rel=5e-3)


def test_settling_refuses_an_unsettled_signal_or_a_double_band():
    time = np.linspace(0, 1e-6, 1001)
    ramp = time * 1e3
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, ramp, 0.1e-6, 0.2e-6, relative=0.01)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, ramp, 0.1e-6, 0.2e-6, band=1e-3, relative=0.01)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, ramp, 2e-6, 0.2e-6, band=1e-3)


def test_falling_edge_is_found_and_a_rising_one_is_not():
    time = np.linspace(0, 4e-6, 4001)
    pd = np.where(time < 2e-6, 2.0, 0.0)
    assert measure.falling_edge(time, pd, 1.0) == pytest.approx(2e-6, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.falling_edge(time, 2.0 - pd, 1.0)


# data files

def test_columns_join_complex_pairs(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" frequency S_1_1 S_1_1 gain\n 1e9 0.5 -0.25 3\n 2e9 0.4 0.1 4\n")
    columns = measure.read_columns(path)
    assert columns["S_1_1"][0] == pytest.approx(0.5 - 0.25j)
    assert list(columns["gain"]) == [3, 4]


def test_garbled_or_missing_data_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v\n 0 1\n 1e-9 nan?\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" time v\n 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(short)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.txt")
    with pytest.raises(measure.MeasureError):
        measure.column({"a": [1]}, "b")


# bandwidth

@pytest.mark.parametrize("corner", [7e6, 14e6])
def test_bandwidth_of_one_pole(corner):
    frequency = np.logspace(4, 9, 201)
    response = 3.0 / np.abs(1 + 1j * frequency / corner)
    assert measure.bandwidth_3db(frequency, response) == pytest.approx(corner, rel=0.01)


def test_bandwidth_of_a_flat_response_fails():
    with pytest.raises(measure.MeasureError):
        measure.bandwidth_3db([1e3, 1e4, 1e5], [1.0, 1.0, 0.99])


def test_noise_power_of_a_flat_density_into_a_resistor():
    frequency = np.linspace(1e9, 11e9, 101)
    power = measure.noise_power(frequency, np.full(101, 2e-9), np.full(101, 1 / 100))
    assert power == pytest.approx(4e-18 / 100 * 10e9, rel=1e-9)


@pytest.mark.parametrize("case", ["negative load", "short", "falling"])
def test_noise_power_refuses_nonsense(case):
    frequency, noise, conductance = np.linspace(1e9, 3e9, 3), np.ones(3) * 1e-9, np.ones(3) * 0.02
    if case == "negative load":
        conductance[1] = -0.02
    elif case == "short":
        noise = noise[:2]
    else:
        frequency = frequency[::-1]
    with pytest.raises(measure.MeasureError):
        measure.noise_power(frequency, noise, conductance)


# ringing after a kick

KICK_TIME = np.arange(0, 3e-9 + 1e-16, 0.25e-12)
EARLY, LATE = (0.1e-9, 0.6e-9), (2.5e-9, 3e-9)


def _ring(rate, amplitude=10e-3, frequency=140e9):
    # 2.4 ns is exactly 336 periods, so the late window is the early one scaled
    return amplitude * np.exp(rate * KICK_TIME) * np.sin(2 * np.pi * frequency * KICK_TIME)


@pytest.mark.parametrize("rate", [-1 / 0.39e-9, 2e9])
def test_ringing_ratio_of_a_ring_on_a_slow_settling(rate):
    settling = 0.2 + 30e-3 * np.exp(-KICK_TIME / 20e-9) + 1e6 * KICK_TIME
    signal = settling + _ring(rate)
    ratio = measure.ringing_ratio(KICK_TIME, signal, EARLY, LATE)
    assert ratio == pytest.approx(math.exp(rate * 2.4e-9), rel=0.05)


def test_ringing_ratio_takes_out_an_rc_settling():
    # a CB base: its RC settling of 0.45 ns under a short ring, which a straight line leaves
    signal = 0.8 + 30e-6 * np.exp(-KICK_TIME / 0.45e-9) + _ring(-1 / 0.05e-9, amplitude=10e-6)
    swings = []
    for start, stop in (EARLY, LATE):
        inside = (KICK_TIME >= start) & (KICK_TIME <= stop)
        scaled = (KICK_TIME[inside] - start) * 1e9
        swings.append(np.ptp(signal[inside] - np.polyval(np.polyfit(scaled, signal[inside], 1), scaled)))
    assert swings[1] / swings[0] > 2e-3
    assert measure.ringing_ratio(KICK_TIME, signal, EARLY, LATE) < 1e-4


def test_ringing_ratio_in_pieces_takes_out_a_slow_wave():
    # a CB base at slow_cold: 30 uV of the bias network's 0.4 GHz swing under a few uV of ring
    signal = 0.8 + 30e-6 * np.sin(2 * np.pi * 0.4e9 * KICK_TIME) + _ring(-1 / 0.1e-9, amplitude=20e-6)
    assert measure.ringing_ratio(KICK_TIME, signal, EARLY, LATE) > 2e-3
    assert measure.ringing_ratio(KICK_TIME, signal, EARLY, LATE, 0.1e-9) < 2e-4


@pytest.mark.parametrize("frequency", [44e9, 140e9])
def test_ringing_ratio_in_pieces_keeps_the_ring(frequency):
    decay = 0.39e-9
    signal = 1e-3 * np.exp(-KICK_TIME / decay) * np.sin(2 * np.pi * frequency * KICK_TIME)
    ratio = measure.ringing_ratio(KICK_TIME, signal, EARLY, LATE, 0.1e-9)
    assert ratio == pytest.approx(math.exp(-2.4e-9 / decay), rel=0.15)


def test_ringing_ratio_tells_a_decay_time_from_its_double():
    short = measure.ringing_ratio(KICK_TIME, _ring(-1 / 0.39e-9), EARLY, LATE)
    long = measure.ringing_ratio(KICK_TIME, _ring(-1 / 0.78e-9), EARLY, LATE)
    assert short < 2e-3 * 1.1
    assert long > 2e-3 * 10


def test_ringing_of_uneven_steps():
    # the solver's short steps at the strike must not tilt the fitted cubic
    time = np.concatenate([np.arange(0, 0.3e-9, 0.01e-12), np.arange(0.3e-9, 3e-9 + 1e-16, 0.25e-12)])
    signal = 1e6 * time + 1e-3 * np.sin(2 * np.pi * 140e9 * time)
    even = 1e6 * KICK_TIME + 1e-3 * np.sin(2 * np.pi * 140e9 * KICK_TIME)
    assert measure.ringing_swing(time, signal, *EARLY) == pytest.approx(measure.ringing_swing(KICK_TIME, even, *EARLY), rel=0.01)


@pytest.mark.parametrize("case", ["window outside", "not finite", "unequal", "falling time", "still"])
def test_ringing_refuses_bad_data(case):
    time, signal = KICK_TIME.copy(), _ring(-1e9)
    late = LATE
    if case == "window outside":
        late = (2.5e-9, 3.5e-9)
    elif case == "not finite":
        signal[5000] = np.nan
    elif case == "unequal":
        signal = signal[:-1]
    elif case == "falling time":
        time = time[::-1]
    else:
        signal = np.full_like(time, 0.7)
    with pytest.raises(measure.MeasureError):
        measure.ringing_ratio(time, signal, EARLY, late)


def test_decay_time_of_the_ringing_bound():
    assert measure.decay_time(2e-3, 2.4e-9) == pytest.approx(0.3862e-9, rel=1e-3)
    assert measure.decay_time(0.0, 2.4e-9) == 0
    for ratio in (1.0, 1.5, -1e-3, math.nan):
        with pytest.raises(measure.MeasureError):
            measure.decay_time(ratio, 2.4e-9)


def test_settling_index_passes_either_bound():
    # falling: 0.3 of the first half, though 1e-3 of the early swing
    assert measure.settling_index(1.0, 1e-3, 1e-3, 0.3e-3) == pytest.approx(0.6)
    # small: 5e-5 of the early swing, though not falling
    assert measure.settling_index(1.0, 5e-5, 5e-5, 5e-5) == pytest.approx(0.5)
    # neither
    assert measure.settling_index(1.0, 1e-3, 1e-3, 0.9e-3) == pytest.approx(1.8)
    assert measure.settling_index(1.0, 0.0, 0.0, 0.0) == 0


@pytest.mark.parametrize("swings", [(0.0, 1e-3, 1e-3, 1e-3), (1.0, math.nan, 1e-3, 1e-3), (1.0, -1e-3, 1e-3, 1e-3)])
def test_settling_index_refuses_bad_swings(swings):
    with pytest.raises(measure.MeasureError):
        measure.settling_index(*swings)


def test_settling_swings_tell_a_slow_settling_from_a_sustained_tone():
    # 100 uV settling over 9 ns behind a 1 mV strike, about as VCAS does
    settling = 2.08 - 100e-6 * np.exp(-KICK_TIME / 9e-9) + _ring(-1 / 0.1e-9, amplitude=1e-3)
    swings = measure.settling_swings(KICK_TIME, settling, EARLY, LATE)
    assert swings[1] / swings[0] < 1e-4
    assert measure.settling_index(*swings) < 1
    tone = 0.2e-6 * np.sin(2 * np.pi * 135e9 * KICK_TIME)
    swings = measure.settling_swings(KICK_TIME, settling + tone, EARLY, LATE)
    assert swings[3] / swings[2] == pytest.approx(1, rel=0.1)
    assert measure.settling_index(*swings) > 1


def test_largest_in_both_orders():
    assert measure.largest({"rfout": 1e-4, "cb2": 3e-3}) == ("cb2", 3e-3)
    assert measure.largest({"rfout": 3e-3, "cb2": 1e-4}) == ("rfout", 3e-3)


@pytest.mark.parametrize("values", [{}, {"rfout": math.nan}, {"rfout": 1e-4, "cb2": "0.7"}, {"rfout": None}])
def test_largest_refuses_nothing_and_non_numbers(values):
    with pytest.raises(measure.MeasureError):
        measure.largest(values)


@pytest.mark.parametrize("phase", [0.0, 1.0, 2.5])
def test_tone_power_takes_one_tone_of_two(phase):
    # 2 uW at 139.44 GHz and 5 uW at 129.55 GHz into 50 ohm, the current 30 degrees behind
    time = np.arange(0, 4e-9, 0.25e-12)
    lag = math.radians(30)
    tones = [(139.43985e9, 2e-6), (129.551065e9, 5e-6)]
    voltage = sum(math.sqrt(2 * 50 * power / math.cos(lag)) * np.sin(2 * np.pi * frequency * time + phase) for frequency, power in tones)
    current = sum(math.sqrt(2 * power / (50 * math.cos(lag))) * np.sin(2 * np.pi * frequency * time + phase - lag) for frequency, power in tones)
    for frequency, power in tones:
        assert measure.tone_power(time, voltage, current, frequency, 0.5e-9, 3.5e-9) == pytest.approx(power, rel=2e-3)


def test_tone_power_outside_the_data_fails():
    time = np.arange(0, 1e-9, 0.25e-12)
    with pytest.raises(measure.MeasureError):
        measure.tone_power(time, np.sin(time), np.sin(time), 140e9, 0.5e-9, 1.5e-9)


def second_order_step(zeta, omega=2 * math.pi * 20e6, edge=2e-6, start=6e-3, step=40e-6):
    time = np.linspace(1.5e-6, 3e-6, 15001)
    after = np.clip(time - edge, 0, None)
    root = math.sqrt(1 - zeta ** 2)
    shape = 1 - np.exp(-zeta * omega * after) * (np.cos(omega * root * after) + zeta / root * np.sin(omega * root * after))
    return time, start + step * np.where(time < edge, 0.0, shape)


def test_step_response_overshoot_has_a_known_answer():
    for zeta in (0.3, 0.6):
        time, signal = second_order_step(zeta)
        overshoot, settle = measure.step_response(time, signal, 2e-6, 0.3e-6)
        assert overshoot == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=0.01)
        assert settle > 0


def test_step_response_reads_a_falling_step():
    time, signal = second_order_step(0.3, step=-40e-6)
    overshoot = measure.step_response(time, signal, 2e-6, 0.3e-6)[0]
    assert overshoot == pytest.approx(math.exp(-math.pi * 0.3 / math.sqrt(1 - 0.09)), rel=0.01)


def test_step_response_without_a_step_fails():
    time = np.linspace(1.5e-6, 3e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.step_response(time, np.full_like(time, 6e-3), 2e-6, 0.3e-6)
    with pytest.raises(measure.MeasureError):
        measure.step_response(time, np.full_like(time, 6e-3), 4e-6, 0.3e-6)
