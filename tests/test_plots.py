import math

import numpy as np
import pytest

from tools import plots
from ustpixel import measure, post

FREQUENCY = np.logspace(0, 8, 161)
CORNER_HZ = 10e6


def _write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")


def _one_pole(frequency):
    return 1 / (1 + 1j * frequency / CORNER_HZ)


def _noise_run(folder, noise=40e-9):
    # 1 V across the balun with 20 mA in phase, from a 0.2 V source: 10 mW out of 100 uW available
    _write(folder / "noise_spectrum_ac.txt", ["frequency", "vload", "vload", "iload", "iload", "vsource", "vsource"],
           [[140e9, 1.0, 0.0, 0.02, 0.0, 0.2, 0.0]])
    output = noise * np.abs(_one_pole(FREQUENCY))
    _write(folder / "noise_spectrum_noise.txt", ["frequency", "output_noise"], np.array([FREQUENCY, output]).T)
    response = 1.8e3 * _one_pole(FREQUENCY)
    _write(folder / "noise_spectrum_video.txt", ["frequency", "vvideo_out", "vvideo_out"],
           np.array([FREQUENCY, response.real, response.imag]).T)


def test_nep_is_noise_over_the_responsivity_at_each_frequency():
    noise = np.full(4, 50e-9)
    shape = np.array([1.0, 1.0, 0.5, 0.1])
    nep = plots.nep_spectrum(FREQUENCY[:4], noise, 1e6, FREQUENCY[:4], shape)
    assert nep * 1e15 == pytest.approx([50, 50, 100, 500])


def test_video_shape_of_one_pole():
    shape = plots.video_shape(FREQUENCY, _one_pole(FREQUENCY), 1e4)
    assert shape[0] == pytest.approx(1.0)
    assert np.interp(CORNER_HZ, FREQUENCY, shape) == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        plots.video_shape(FREQUENCY, _one_pole(FREQUENCY), 1e9)


@pytest.mark.parametrize("garble", ["nan", "negative", "no_responsivity", "other_sweep"])
def test_nep_refuses_garbled_input(garble):
    frequency, noise, responsivity, video = FREQUENCY[:4].copy(), np.full(4, 50e-9), 1e6, FREQUENCY[:4].copy()
    if garble == "nan":
        noise[2] = math.nan
    elif garble == "negative":
        noise[1] = -1e-9
    elif garble == "no_responsivity":
        responsivity = 0.0
    else:
        video = video * 1.1
    with pytest.raises(measure.MeasureError):
        plots.nep_spectrum(frequency, noise, responsivity, video, np.ones(4))


def test_video_shape_refuses_a_dead_point():
    response = _one_pole(FREQUENCY)
    response[10] = 0
    with pytest.raises(measure.MeasureError):
        plots.video_shape(FREQUENCY, response, 1e4)


def test_noise_run_figures(tmp_path):
    _noise_run(tmp_path)
    figures = plots.noisespec(tmp_path)
    assert figures["gain_db"] == pytest.approx(20.0)
    assert figures["vn_100hz_nv"] == pytest.approx(40.0, rel=1e-6)
    assert figures["video_bw_mhz"] == pytest.approx(10.0, rel=0.01)


def test_noise_run_refuses_a_cut_file(tmp_path):
    _noise_run(tmp_path)
    text = (tmp_path / "noise_spectrum_noise.txt").read_text().splitlines()
    (tmp_path / "noise_spectrum_noise.txt").write_text("\n".join(text[:50] + [text[50][:12]] + text[51:]))
    with pytest.raises(measure.MeasureError):
        plots.noisespec(tmp_path)


def test_noise_run_must_match_resp():
    plots.check_same_corner(43.80, 43.805, 57.35e-9, 57.40e-9, "tt")
    with pytest.raises(measure.MeasureError):
        plots.check_same_corner(43.8, 43.9, 57.35e-9, 57.35e-9, "tt")
    with pytest.raises(measure.MeasureError):
        plots.check_same_corner(43.8, 43.8, 57.35e-9, 60e-9, "tt")


def test_power_csv_round_trip(tmp_path):
    rows = [{"prf_dbm": level, "pin_dbm": level, "gain_db": 40.0, "pdel_nw": 1e6 * 10 ** ((level + 40) / 10),
             "ddet_mv": 2.0, "video_gain": 1.8, "dv_mv": 3.6 * 10 ** ((level + 70) / 10), "responsivity_mvw": 36.0}
            for level in (-70, -60, -50)]
    plots.write_power_csv(tmp_path / "power.csv", rows, "made by the test")
    levels, output = plots.read_curve(tmp_path / "power.csv")
    assert list(levels) == [-70, -60, -50]
    assert output == pytest.approx([3.6, 36, 360])


def test_input_power_is_delivered_power_over_gain():
    assert plots.input_power_dbm(25e-6, 43.98) == pytest.approx(-60.0, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        plots.input_power_dbm(0.0, 43.98)


@pytest.mark.parametrize("text", ["pin_dbm,dv_mv\n-70,3.6\n-60,nothing\n", "pin_dbm,ddet_mv\n-70,3.6\n-60,36\n",
                                  "pin_dbm,dv_mv\n-70,3.6\n"])
def test_power_csv_refuses_garbled_input(tmp_path, text):
    (tmp_path / "model.csv").write_text(text)
    with pytest.raises(measure.MeasureError):
        plots.read_curve(tmp_path / "model.csv")


def test_cell_sources_take_signoffs_heading_of_each_cell(tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* The cells of bench resp\n* core, extracted by the project\n* core, reduced by layout/extraction.py\n"
        ".subckt core a b\n.ends core\n* lna\n.subckt lna a b\n.ends lna\n")
    assert plots.cell_sources(tmp_path) == {"core": "extracted", "lna": "schematic"}
    (tmp_path / "cells.spice").write_text("* lna\n.subckt lna a b\n.ends lna\n")
    with pytest.raises(measure.MeasureError):
        plots.cell_sources(tmp_path)


def _calib_run(folder, skip=()):
    # 1 nW at code 0 and 0.3 uW more a code into a 20 mS load over 5 to 300 GHz, gain 40 dB at
    # code 63 and 0.5 dB less a code down, which from a 1 V source into 50 ohm is 4 vload^2
    frequency = np.linspace(5e9, 300e9, 60)
    zero = np.zeros_like(frequency)
    for code in range(64):
        if code in skip:
            continue
        density = np.full_like(frequency, math.sqrt((1e-9 + 0.3e-6 * code) / (295e9 * 20e-3)))
        vload = np.full_like(frequency, math.sqrt(10 ** ((40 - 0.5 * (63 - code)) / 10) / 4))
        _write(folder / f"calib_noise_{code}.txt",
               ["frequency", "output_noise", "conductance", "vload", "vload", "iload", "iload", "vsource", "vsource"],
               np.array([frequency, density, np.full_like(frequency, 20e-3), vload, zero, vload / 50, zero,
                         np.ones_like(frequency), zero]).T)

    # 1 uW delivered, 10 mV at the detector and a video gain of 2: 20 kV/W
    _write(folder / "calib_video.txt", ["frequency", "vvideo_in", "vvideo_in", "vvideo_out", "vvideo_out"],
           [[1e4, 1e-3, 0, 2e-3, 0]])
    time = np.arange(0, 14e-9, 0.25e-12)
    carrier = np.sin(2 * np.pi * post.TRANSIENT_CARRIER * time)
    _write(folder / "calib_tran.txt", ["time", "vload", "iload", "vdetector"],
           np.array([time, 0.1 * carrier, 20e-6 * carrier, 10e-3 * (1 - np.exp(-time / 3e-9))]).T)
    (folder / "run.log").write_text("table_code = 16\nfloor_code = 9\n")


def test_calib_curves_known_answer(tmp_path):
    # 6 mV a code, so code 16 rises 96 mV and code 17 rises 102 mV
    _calib_run(tmp_path)
    figures, rise, gain_db = plots.calib_curves(tmp_path)
    assert figures["code_rule"] == 16
    assert len(rise) == len(gain_db) == 64
    assert rise[0] == 0
    assert np.array(rise) * 1e3 == pytest.approx(6.0 * np.arange(64), rel=5e-3)
    assert gain_db[16] == pytest.approx(16.5, abs=1e-6)
    assert gain_db[63] == pytest.approx(40.0, abs=1e-6)


@pytest.mark.parametrize("missing", ["calib_noise_3.txt", "calib_tran.txt"])
def test_calib_curves_refuse_a_missing_file(tmp_path, missing):
    # code 3 lies below the pick, which post.calib alone would let pass
    _calib_run(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(measure.MeasureError):
        plots.calib_curves(tmp_path)


def test_deck_code_takes_the_decks_own_code_over_the_table(tmp_path):
    table = ".param gain_code = -1\n.param code_tt = 50 code_slow_hot = 63 code_slow_cold = 61 code_fast_cold = 12\n"
    (tmp_path / "run.sp").write_text(table)
    assert plots.deck_code(tmp_path, "fast_cold") == 12
    assert plots.deck_code(tmp_path, "tt") == 50
    assert plots.deck_code(tmp_path, "slow_hot_low_rc") == 63
    (tmp_path / "run.sp").write_text(table + ".param gain_code=20\n")
    assert plots.deck_code(tmp_path, "fast_cold") == 20
    (tmp_path / "run.sp").write_text(".param gain_code = -1\n")
    with pytest.raises(measure.MeasureError):
        plots.deck_code(tmp_path, "tt")


def test_floor_code_comes_from_the_deck(tmp_path):
    table = ".param code_tt = 50 code_slow_hot = 63 code_slow_cold = 63 code_fast_cold = 14\n"
    (tmp_path / "run.sp").write_text(table + ".param code_floor = 9\n")
    assert plots.floor_code(tmp_path) == 9
    (tmp_path / "run.sp").write_text(table)
    with pytest.raises(measure.MeasureError):
        plots.floor_code(tmp_path)


def test_wake_settle_is_timed_from_the_pd_edge(tmp_path):
    time = np.linspace(0, 3e-6, 3001)
    pd = np.where(time < 1e-6, 2.0, 0.0)
    current = np.where(time < 1e-6, 0.0, 400e-6 * (1 - np.exp(-(time - 1e-6) / 50e-9)))
    _write(tmp_path / "wake_settle_0.txt", ["time", "pd", "i_ibl1"], np.array([time, pd, current]).T)
    after, data = plots.wake_settle(tmp_path / "wake_settle_0.txt")
    assert after[np.argmin(np.abs(after))] == pytest.approx(0, abs=2e-9)
    share, final = plots.settled_share(after, data["i_ibl1"])
    assert final == pytest.approx(400e-6, rel=1e-3)
    assert share[-1] == pytest.approx(100, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        plots.settled_share(after, np.zeros_like(after))


def test_spec_minimum_reads_the_limits():
    assert plots.spec_minimum("lna_gain") > 0
    with pytest.raises(measure.MeasureError):
        plots.spec_minimum("no_such_row")


def test_kick_codes_in_order(tmp_path):
    for code in (63, 14, 11):
        (tmp_path / f"kick_code{code}.txt").write_text("time rfout\n0 0\n")
    assert list(plots.kick_codes(tmp_path)) == [11, 14, 63]


@pytest.mark.parametrize("name", [None, "kick_codeX.txt"])
def test_kick_codes_refuse_missing_or_garbled(tmp_path, name):
    if name:
        (tmp_path / name).write_text("time rfout\n0 0\n")
    with pytest.raises(measure.MeasureError):
        plots.kick_codes(tmp_path)
