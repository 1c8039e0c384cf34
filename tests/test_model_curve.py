import importlib.util
from pathlib import Path

import pytest

from ustpixel.measure import MeasureError

spec = importlib.util.spec_from_file_location("model_curve", Path(__file__).resolve().parent.parent / "tools/model_curve.py")
model_curve = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_curve)

RUN = """* model: the Verilog-A pixel
.param vdd=2.0
.temp 27
.model pixel_model ustpixel g_peak=1e4 r_det=8e3
.model pixel_noisy ustpixel g_peak=1e4 r_det=8e3 self_mix=1
"""


def test_fitted_model_takes_the_clean_model_and_its_corner(tmp_path):
    (tmp_path / "model_run.sp").write_text(RUN)
    parameters, settings = model_curve.fitted_model(tmp_path)
    assert parameters == "g_peak=1e4 r_det=8e3"
    assert settings == ["param vdd=2.0", "temp 27"]
    deck = model_curve.deck_text(parameters, settings, "ustpixel.osdi")
    # -60 dBm available from 50 ohm is 0.632 mV peak across the source's open terminals
    assert "sin(0 6.32455532e-04 140g)" in deck
    assert deck.count("pixel_model") == 1 + len(model_curve.LEVELS_DBM)


def test_fitted_model_refuses_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(MeasureError):
        model_curve.fitted_model(tmp_path)
    (tmp_path / "model_run.sp").write_text(RUN.replace(".temp 27\n", ""))
    with pytest.raises(MeasureError):
        model_curve.fitted_model(tmp_path)
