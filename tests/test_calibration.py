import math

import numpy as np
import pytest

from ustpixel import calibration
from ustpixel.measure import MeasureError


CODES = range(calibration.TOP_CODE + 1)


def powers_from(law):
    return {code: law(code) for code in CODES}


def test_known_answer():
    # 1 uW a code above the baseline at 20 kV/W rises 20 mV a code, so code 5 gives exactly 100 mV
    powers = powers_from(lambda code: 1e-9 + code * 1e-6)
    assert calibration.pick(powers, 20e3) == 5
    assert calibration.rises(powers, 20e3)[6] == pytest.approx(0.12)


def test_top_code_when_quiet():
    powers = powers_from(lambda code: 1e-9 * code)
    assert calibration.pick(powers, 7e3) == 63


def test_order_of_entry_does_not_matter():
    law = lambda code: 2e-9 * math.exp(code / 3)  # noqa: E731
    forward = {code: law(code) for code in CODES}
    backward = {code: law(code) for code in reversed(CODES)}
    assert calibration.pick(forward, 26e3) == calibration.pick(backward, 26e3) == 22


def test_responsivity_scales_the_answer():
    powers = powers_from(lambda code: code * 1e-6)
    assert calibration.pick(powers, 10e3) == 10
    assert calibration.pick(powers, 40e3) == 2


def test_missing_baseline_fails():
    powers = powers_from(lambda code: code * 1e-6)
    del powers[0]
    with pytest.raises(MeasureError):
        calibration.pick(powers, 10e3)


def test_gap_above_the_answer_fails():
    powers = powers_from(lambda code: code * 1e-6)
    del powers[20]
    with pytest.raises(MeasureError):
        calibration.pick(powers, 10e3)


@pytest.mark.parametrize("bad", [float("nan"), -1e-6, "1e-6", None])
def test_garbled_power_fails(bad):
    powers = powers_from(lambda code: code * 1e-6)
    powers[7] = bad
    with pytest.raises(MeasureError):
        calibration.pick(powers, 10e3)


@pytest.mark.parametrize("bad", [0.0, -5e3, float("inf"), "2e4"])
def test_garbled_responsivity_fails(bad):
    with pytest.raises(MeasureError):
        calibration.pick(powers_from(lambda code: code * 1e-6), bad)


def test_code_out_of_range_fails():
    powers = powers_from(lambda code: code * 1e-6)
    powers[64] = 1e-3
    with pytest.raises(MeasureError):
        calibration.pick(powers, 10e3)


def test_noise_centre_of_a_symmetric_band():
    frequency = np.linspace(100e9, 200e9, 101)
    density = np.exp(-(((frequency - 150e9) / 10e9) ** 2))
    assert calibration.noise_centre(frequency, np.sqrt(density), np.ones_like(frequency)) == pytest.approx(150e9, rel=1e-6)


def test_noise_centre_follows_the_load_conductance():
    frequency = np.linspace(100e9, 200e9, 101)
    flat = np.ones_like(frequency)
    rising = (frequency - 100e9) / 100e9
    assert calibration.noise_centre(frequency, flat, rising) == pytest.approx(100e9 + 100e9 * 2 / 3, rel=1e-3)


def test_noise_centre_with_garbled_input_fails():
    frequency = np.linspace(100e9, 200e9, 11)
    with pytest.raises(MeasureError):
        calibration.noise_centre(frequency, np.ones(10), np.ones(11))
    with pytest.raises(MeasureError):
        calibration.noise_centre(frequency[::-1], np.ones(11), np.ones(11))
    with pytest.raises(MeasureError):
        calibration.noise_centre(frequency, np.zeros(11), np.ones(11))


def test_prewarp_gives_the_fixture_carrier():
    # benches/fixture.sp drives at 139.43985 GHz for 140 GHz at 0.25 ps
    assert calibration.prewarped(140e9) == pytest.approx(139.43985e9, rel=1e-7)
    with pytest.raises(MeasureError):
        calibration.prewarped(3e12)
