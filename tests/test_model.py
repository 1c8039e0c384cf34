import math

import numpy as np
import pytest

from ustpixel import model
from ustpixel.measure import MeasureError

CENTRES = [134.6e9, 133.0e9, 141.0e9, 157.3e9]
QUALITIES = [6.5, 3.9, 5.4, 3.5]


def lna_sweep(peak=1e3):
    frequency = np.linspace(1e9, 300e9, 300)
    return frequency, model.resonator_gain(frequency, peak, CENTRES, QUALITIES)


def test_one_resonator_is_one_at_its_centre_and_half_at_its_edges():
    centre, quality = 140e9, 7.0
    edges = centre * (np.sqrt(1 + 1 / (4 * quality ** 2)) + np.array([-1, 1]) / (2 * quality))
    gain = model.resonator_gain(np.array([centre, *edges]), 2.0, [centre], [quality])
    assert gain == pytest.approx([2.0, 1.0, 1.0], rel=1e-9)


def test_lna_fit_gives_back_a_four_stage_gain():
    frequency, gain = lna_sweep()
    peak, centres, qualities, rms, worst = model.fit_lna(frequency, gain)
    fitted = model.resonator_gain(np.array([140e9]), peak, centres, qualities)[0]
    assert 10 * math.log10(fitted / np.interp(140e9, frequency, gain)) == pytest.approx(0, abs=0.02)
    assert worst < 0.05 and rms <= worst


def test_lna_fit_refuses_garbled_sweeps():
    frequency, gain = lna_sweep()
    with pytest.raises(MeasureError):
        model.fit_lna(frequency[::-1], gain[::-1])
    with pytest.raises(MeasureError):
        model.fit_lna(frequency, -gain)
    with pytest.raises(MeasureError):
        model.fit_lna(frequency[:8], gain[:8])


def test_settled_extrapolates_an_exponential_and_leaves_the_rest():
    final, step, tau = 6.55, 2e-9, 3e-9
    samples = [final - 1.2 * math.exp(-t / tau) for t in (7e-9, 9e-9, 11e-9)]
    value, correction = model.settled(samples)
    assert value == pytest.approx(final, rel=1e-9)
    assert correction == pytest.approx(final - samples[-1], rel=1e-6)
    assert model.settled([1.0, 1.5, 1.4]) == (1.4, 0.0)
    with pytest.raises(MeasureError):
        model.settled([1.0, float("nan"), 2.0])


def test_square_law_through_two_points_both_signs():
    for responsivity, compression in ((5e3, 2e4), (5e3, -1e3)):
        low, high = 2.4e-6, 24e-6
        change = [responsivity * power / (1 + compression * power) for power in (low, high)]
        assert model.square_law(low, change[0], high, change[1]) == pytest.approx((responsivity, compression), rel=1e-9)


def test_square_law_refuses_swapped_or_empty_points():
    with pytest.raises(MeasureError):
        model.square_law(24e-6, 0.1, 2.4e-6, 0.01)
    with pytest.raises(MeasureError):
        model.square_law(2.4e-6, 0.0, 24e-6, 0.1)


def test_white_and_flicker_from_a_known_spectrum():
    frequency = np.logspace(0, 8, 81)
    white, corner = 4e-16, 300.0
    density = np.sqrt(white * (1 + corner / frequency))
    fitted_white, fitted_corner = model.white_and_flicker(frequency, density, 1e5, 100.0)
    assert fitted_white == pytest.approx(white * (1 + corner / 1e5), rel=1e-6)
    assert fitted_corner == pytest.approx(corner, rel=0.01)
    with pytest.raises(MeasureError):
        model.white_and_flicker(frequency, density, 100.0, 1e5)
    with pytest.raises(MeasureError):
        model.white_and_flicker(frequency, -density, 1e5, 100.0)


def test_netd_matches_the_budget_of_16_fw_at_15_ghz():
    responsivity = 1e7
    output = 16e-15 * responsivity
    total, radiometric, video = model.netd(output, output, responsivity, 15e9, 3.125e-3)
    assert total == pytest.approx(0.977, abs=0.002)
    assert radiometric == 0.0 and video == total


def test_netd_splits_its_terms_in_quadrature():
    total, radiometric, video = model.netd(1e-6, 0.6e-6, 1e7, 1e10, 3.125e-3)
    assert total == pytest.approx(9.162, abs=0.002)
    assert radiometric == pytest.approx(0.8 * total) and video == pytest.approx(0.6 * total)
    with pytest.raises(MeasureError):
        model.netd(0.6e-6, 1e-6, 1e7, 1e10, 3.125e-3)
    with pytest.raises(MeasureError):
        model.netd(1e-6, 0.6e-6, 0.0, 1e10, 3.125e-3)


def test_radiometer_equation():
    assert model.radiometer_equation(1155.0, 15e9, 3.125e-3) == pytest.approx(0.1687, abs=1e-4)
    with pytest.raises(MeasureError):
        model.radiometer_equation(1155.0, 0.0, 3.125e-3)


def clip_sweep(gain=1.88, limit=0.85, soft=1.0, sharpness=20.0):
    current = np.linspace(-1.5e-3, 3e-3, 181)
    change = 530.0 * current
    output = model.video_law(change, gain, limit, soft, sharpness)
    # the other side folds back, as the transistors do
    output = np.where(current < 0, np.maximum(output, -0.6 + 0.3 * np.maximum(-change - 0.5, 0)), output)
    return current, change, output


def test_video_law_keeps_its_gain_and_holds_its_limit():
    slope = (model.video_law(1e-6, 1.84, 0.75, 0.8, 17.6) - model.video_law(-1e-6, 1.84, 0.75, 0.8, 17.6)) / 2e-6
    assert slope == pytest.approx(1.84, rel=1e-6)
    assert model.video_law(1.04, 1.84, 0.75, 0.8, 17.6) == pytest.approx(0.75, abs=1e-3)
    assert model.video_law(-1.04, 1.84, 0.75, 0.8, 17.6) == pytest.approx(-0.75, abs=1e-3)


def test_video_fit_gives_back_the_law_and_the_other_side():
    current, change, output = clip_sweep()
    limit, soft, sharpness, worst, floor = model.fit_video_law(current, change + 0.01, output - 0.02, 1.88)
    assert limit == pytest.approx(0.85, rel=0.01)
    assert soft == pytest.approx(1.0, rel=0.05)
    assert worst < 1e-3
    assert floor == pytest.approx(-0.6, abs=0.01)


def test_video_fit_refuses_garbled_or_short_sweeps():
    current, change, output = clip_sweep()
    with pytest.raises(MeasureError):
        model.fit_video_law(current[::-1], change[::-1], output[::-1], 1.88)
    with pytest.raises(MeasureError):
        model.fit_video_law(current, -change, output, 1.88)
    with pytest.raises(MeasureError):
        model.fit_video_law(current, change, -output, 1.88)
    with pytest.raises(MeasureError):
        model.fit_video_law(current[:80], change[:80], output[:80], 1.88)
    with pytest.raises(MeasureError):
        model.fit_video_law(current, change, np.full_like(output, np.nan), 1.88)
