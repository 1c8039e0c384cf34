import math
import re
from pathlib import Path

import numpy as np
import pytest

from ustpixel import measure, post

K = measure.BOLTZMANN


def _write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")


def _wake_data(folder, taus, name="wake_settle_0.txt"):
    time = np.linspace(0, 5e-6, 20001)
    edge = 2e-6
    pd = np.where(time < edge, 2.0, 0.0)
    columns = [time, pd]
    names = ["time", "pd"]
    for index, tau in enumerate(taus):
        names.append(f"i_branch{index}")
        columns.append(np.where(time < edge, 0.0, 400e-6 * (1 - np.exp(-(time - edge) / tau))))
    names += ["v_vcas", "v_out"]
    columns.append(np.where(time < edge, 0.0, 1.7 * (1 - np.exp(-(time - edge) / 20e-9))))
    columns.append(np.full_like(time, 3e-3))
    _write(folder / name, names, np.array(columns).T)


@pytest.mark.parametrize("taus", [(50e-9, 120e-9), (120e-9, 50e-9)])
def test_wake_takes_the_slowest_branch(tmp_path, taus):
    _wake_data(tmp_path, taus)
    _wake_data(tmp_path, (50e-9, 60e-9), "wake_settle_1.txt")
    figures = post.wake(tmp_path)
    assert figures["wakeup_ns"] == pytest.approx(120 * math.log(100), rel=0.01)
    assert min(figures["t_branch0_ns"], figures["t_branch1_ns"]) == pytest.approx(50 * math.log(100), rel=0.01)
    assert figures["t_out_ns"] == 0.0


@pytest.mark.parametrize("slow", ["wake_settle_0.txt", "wake_settle_1.txt"])
def test_wake_takes_the_slower_code(tmp_path, slow):
    for name in ("wake_settle_0.txt", "wake_settle_1.txt"):
        _wake_data(tmp_path, (200e-9, 50e-9) if name == slow else (100e-9, 50e-9), name)
    figures = post.wake(tmp_path)
    assert figures["wakeup_ns"] == pytest.approx(200 * math.log(100), rel=0.01)
    other = "wakeup_code_ns" if slow.endswith("1.txt") else "wakeup_lowest_ns"
    assert figures[other] == pytest.approx(100 * math.log(100), rel=0.01)


def test_wake_without_the_lowest_code_fails(tmp_path):
    _wake_data(tmp_path, (120e-9, 50e-9))
    with pytest.raises(measure.MeasureError):
        post.wake(tmp_path)


def test_core_wake_reads_its_own_file(tmp_path, capsys):
    for index in (0, 1):
        _wake_data(tmp_path, (120e-9, 50e-9), f"core_wake_settle_{index}.txt")
    assert post.main(["core_wake", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["wakeup_ns"]) == pytest.approx(120 * math.log(100), rel=0.01)
    with pytest.raises(measure.MeasureError):
        post.wake(tmp_path)


def test_wake_without_vcas_fails(tmp_path):
    time = np.linspace(0, 5e-6, 101)
    for index in (0, 1):
        _write(tmp_path / f"wake_settle_{index}.txt", ["time", "pd", "i_a"], np.array([time, 2.0 * (time < 2e-6), time * 0 + 1e-4]).T)
    with pytest.raises(measure.MeasureError):
        post.wake(tmp_path)


def _lna_data(folder, gain, s22, source_temp=85.0, s22_top=None):
    frequency = np.linspace(1e9, 300e9, 300)
    shape = np.exp(-((frequency - 140e9) / 10e9) ** 2)
    # delivered power = gain * available, with a 50 ohm load and a 1 V source
    delivered = gain * shape / (8 * 50)
    vload = np.sqrt(2 * delivered * 50)
    iload = vload / 50
    vsource = np.ones_like(frequency)
    vin = np.full_like(frequency, 0.45)
    zero = np.zeros_like(frequency)
    _write(folder / "lna_ac.txt", ["frequency", "vload", "vload", "iload", "iload", "vin", "vin", "vsource", "vsource"],
           np.array([frequency, vload, zero, iload, zero, vin, zero, vsource, zero]).T)
    s = [0.1 * np.ones_like(frequency), zero, 10 * np.ones_like(frequency), s22]
    columns = [frequency]
    for value in s:
        columns += [value, zero]
    _write(folder / "lna_sp.txt", ["frequency"] + [name for name in ("S_1_1", "S_1_2", "S_2_1", "S_2_2") for _ in (0, 1)],
           np.array(columns).T)
    s[3] = s22 if s22_top is None else s22_top
    columns = [frequency]
    for value in s:
        columns += [value, zero]
    _write(folder / "lna_sp_top.txt", ["frequency"] + [name for name in ("S_3_3", "S_3_4", "S_4_3", "S_4_4") for _ in (0, 1)],
           np.array(columns).T)
    noise = np.full_like(frequency, np.sqrt(4 * 4 * K * 290 * 50))
    _write(folder / "lna_noise.txt", ["frequency", "input_noise", "output_noise"],
           np.array([frequency, noise, np.full_like(frequency, 1e-9)]).T)
    (folder / "run.log").write_text(f"vce_ce_v1 = 0.8\nsource_temp_c = {source_temp}\n")


def test_lna_figures(tmp_path):
    s22 = np.linspace(0.2, 0.8, 300)
    _lna_data(tmp_path, 1000.0, s22)
    figures = post.lna(tmp_path)
    assert figures["gain_db"] == pytest.approx(30.0, abs=0.01)
    assert figures["gain_peak_ghz"] == pytest.approx(140.0, abs=1.1)
    assert figures["nf_db"] == pytest.approx(6.02, abs=0.01)
    assert figures["mu_min"] == pytest.approx(1 / 0.8, rel=1e-6)
    assert figures["mu_min_freq_ghz"] == pytest.approx(300.0)
    assert figures["s11_db"] == pytest.approx(-20.0, abs=1e-6)
    assert figures["noise_bw_ghz"] == pytest.approx(10 * math.sqrt(2 * math.pi), rel=0.01)
    # 1 nV/rtHz into 50 ohm from 1 to 300 GHz
    assert figures["noise_pdel_nw"] == pytest.approx(1e-18 / 50 * 299e9 * 1e9, rel=1e-6)
    assert figures["source_temp_c"] == 85.0


@pytest.mark.parametrize("rising", [True, False])
def test_lna_band_mu_leaves_out_the_dc_blocks(tmp_path, rising):
    s22 = np.full(300, 0.3)
    s22[0] = 0.9
    s22[100 if rising else 200] = 0.6
    _lna_data(tmp_path, 1000.0, s22)
    figures = post.lna(tmp_path)
    assert figures["mu_min_freq_ghz"] == pytest.approx(1.0)
    assert figures["mu_band_min"] == pytest.approx(1 / 0.6, rel=1e-6)
    assert figures["mu_band_freq_ghz"] == pytest.approx(101.0 if rising else 201.0)


@pytest.mark.parametrize("reading", ["-273.15", None])
def test_lna_refuses_a_source_temperature_read_too_early(tmp_path, reading):
    _lna_data(tmp_path, 1000.0, np.full(300, 0.5))
    (tmp_path / "run.log").write_text("" if reading is None else f"source_temp_c = {reading}\n")
    with pytest.raises(measure.MeasureError):
        post.lna(tmp_path)


def test_lna_mu_minimum_found_at_the_low_end_too(tmp_path):
    _lna_data(tmp_path, 1000.0, np.linspace(0.8, 0.2, 300))
    figures = post.lna(tmp_path)
    assert figures["mu_min_freq_ghz"] == pytest.approx(1.0)


@pytest.mark.parametrize("worse_on_top", [True, False])
def test_lna_mu_at_the_top_code_apart(tmp_path, worse_on_top):
    table, top = (np.full(300, 0.5), np.full(300, 0.8)) if worse_on_top else (np.full(300, 0.8), np.full(300, 0.5))
    _lna_data(tmp_path, 1000.0, table, s22_top=top)
    figures = post.lna(tmp_path)
    assert figures["mu_min"] == pytest.approx(1 / (0.5 if worse_on_top else 0.8), rel=1e-6)
    assert figures["mu_top_min"] == pytest.approx(1 / (0.8 if worse_on_top else 0.5), rel=1e-6)
    assert figures["mu_top_band_min"] == pytest.approx(figures["mu_top_min"], rel=1e-6)


def test_lna_without_top_code_data_fails(tmp_path):
    _lna_data(tmp_path, 1000.0, np.full(300, 0.5))
    (tmp_path / "lna_sp_top.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.lna(tmp_path)


def test_lna_without_noise_data_fails(tmp_path):
    _lna_data(tmp_path, 1000.0, np.full(300, 0.5))
    (tmp_path / "lna_noise.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.lna(tmp_path)


def test_main_reports_a_failure(tmp_path, capsys):
    assert post.main(["lna", "--folder", str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().out


def _resp_data(folder, log=True):
    # LNA: 30 dB into a 50 ohm load from a 1 V source
    vload = math.sqrt(2 * 1000 / (8 * 50) * 50)
    _write(folder / "resp_ac.txt", ["frequency", "vload", "vload", "iload", "iload", "vsource", "vsource"],
           [[140e9, vload, 0, vload / 50, 0, 1, 0]])
    frequency = np.logspace(4, 8.5, 91)
    pole = 1 / (1 + 1j * frequency / 10e6)
    zero = np.zeros_like(frequency)
    _write(folder / "resp_video.txt", ["frequency", "vvideo_in", "vvideo_in", "vvideo_out", "vvideo_out"],
           np.array([frequency, np.full_like(frequency, 1e-3), zero, np.real(2e-3 * pole), np.imag(2e-3 * pole)]).T)
    # 1 uW delivered (0.1 V and 20 uA in phase), detector output rising by 5 mV with a 3 ns
    # time constant, so the last window alone would read 1.3% low
    time = np.arange(0, 14e-9, 0.25e-12)
    carrier = np.sin(2 * np.pi * post.TRANSIENT_CARRIER * time)
    detector = 0.2 - 5e-3 * (1 - np.exp(-time / 3e-9))
    _write(folder / "resp_tran.txt", ["time", "vload", "iload", "vdetector"],
           np.array([time, 0.1 * carrier, 20e-6 * carrier, -detector]).T)
    _write(folder / "resp_noise.txt", ["frequency", "output_noise"], [[100, 40e-9]])
    if log:
        (folder / "run.log").write_text("onoise_n.xpix.xcore.xdet.xrdp.nr1 = 1.0e-08\n"
                                        "onoise_n.xpix.xcore.xdet.xrdp.nr1_body 1/f noise = 9.0e-09\n"
                                        + _cascode_log(("xpix.xcore.xdet.xmcasc_p", "xpix.xcore.xdet.xmcasc_n")))
    (folder / "cells.spice").write_text(SCHEMATIC_CASCODES)


SCHEMATIC_CASCODES = """.subckt detector inp inn vbdet detp detn ibdet vcdet vssdet vdd vss
xmcasc_p detp vcdet colp vss sg13_hv_nmos w=800u l=0.5u ng=40
xmcasc_n detn vcdet coln vss sg13_hv_nmos w=800u l=0.5u ng=40
xoff_vcdet vcdet pd vss vss sg13_hv_nmos w=4u l=0.5u
.ends detector
"""
# extraction names devices by number and may put the source first
EXTRACTED_CASCODES = """.subckt core inp inn vbdet vssdet vop von ibl1 ibl2 ibl3 ibl4 vcas iref pd vdd vss
X57 xdet_colp vcdet detp vss sg13_hv_nmos ad=2.7e-10 w=0.0008 l=0.5u ng=40
X58 detn vcdet xdet_coln vss sg13_hv_nmos ad=2.7e-10 w=0.0008 l=0.5u ng=40
X59 xbias_pd_b pd vss vss sg13_hv_nmos w=2e-06 l=0.5u
.ends core
"""


def _cascode_log(paths, values=(3e-9, 4e-9)):
    lines = [f"onoise_n.{path}.nsg13_hv_nmos = {value:.4e}\n" for path, value in zip(paths, values)]
    lines += [f"onoise_n.{path}.nsg13_hv_nmos_flicker = 1.0e-08\n" for path in paths]
    return "".join(lines) + "onoise_n.xpix.xlna.x57.nsg13_hv_nmos = 1.0e-06\n"


def test_resp_figures(tmp_path):
    _resp_data(tmp_path)
    figures = post.resp(tmp_path)
    # delivered 1/2 x 0.1 V x 20 uA = 1 uW, detector and video 2 x 5 mV / 1 uW = 10 kV/W
    assert figures["pdel_nw"] == pytest.approx(1000.0, rel=2e-3)
    assert figures["gain_db"] == pytest.approx(30.0, abs=1e-6)
    assert figures["video_gain"] == pytest.approx(2.0, rel=1e-5)
    assert figures["video_bw_mhz"] == pytest.approx(10.0, rel=0.01)
    assert figures["rdv_kvw"] == pytest.approx(10.0, rel=3e-3)
    assert figures["responsivity_mvw"] == pytest.approx(10.0, rel=3e-3)
    assert figures["nep_fw"] == pytest.approx(4.0, rel=3e-3)
    assert figures["vn100_n_xpix_xcore_xdet_xrdp_nr1_nv"] == pytest.approx(10.0)
    assert not any("body" in name for name in figures)


def test_resp_cascode_share(tmp_path):
    _resp_data(tmp_path)
    assert post.resp(tmp_path)["vn100_cascode_nv"] == pytest.approx(5.0)


def test_resp_cascode_share_on_the_extracted_core(tmp_path):
    _resp_data(tmp_path)
    (tmp_path / "cells.spice").write_text(EXTRACTED_CASCODES)
    log = tmp_path / "run.log"
    log.write_text(log.read_text() + _cascode_log(("xpix.xcore.x57", "xpix.xcore.x58"), (6e-9, 8e-9)))
    assert post.cascode_devices(EXTRACTED_CASCODES) == {"x57", "x58"}
    assert post.resp(tmp_path)["vn100_cascode_nv"] == pytest.approx(10.0)


def test_resp_without_cascodes_fails(tmp_path):
    _resp_data(tmp_path)
    (tmp_path / "cells.spice").write_text(SCHEMATIC_CASCODES.replace("colp", "detp_c"))
    with pytest.raises(measure.MeasureError):
        post.resp(tmp_path)


def test_resp_without_resistor_noise_fails(tmp_path):
    _resp_data(tmp_path, log=False)
    with pytest.raises(measure.MeasureError):
        post.resp(tmp_path)


@pytest.mark.parametrize("tran_db", [30.0, 30.5, 29.5])
def test_lnatran_difference(tmp_path, tran_db):
    vload = math.sqrt(2 * 1000 / (8 * 50) * 50)
    _write(tmp_path / "lnatran_ac.txt", ["frequency", "vload", "vload", "iload", "iload", "vsource", "vsource"],
           [[140e9, vload, 0, vload / 50, 0, 1, 0]])
    delivered = 1e-11 * 10 ** (tran_db / 10)
    time = np.arange(0, 2e-9, 0.25e-12)
    carrier = np.sin(2 * np.pi * post.TRANSIENT_CARRIER * time)
    _write(tmp_path / "lnatran_tran.txt", ["time", "vload", "iload"],
           np.array([time, carrier, 2 * delivered * carrier]).T)
    figures = post.lnatran(tmp_path)
    assert figures["gain_ac_db"] == pytest.approx(30.0, abs=1e-6)
    assert figures["gain_error_db"] == pytest.approx(abs(tran_db - 30.0), abs=0.01)


def _sqlaw_data(folder, low_change, high_change):
    time = np.arange(0, 20e-9, 0.25e-12)
    carrier = np.sin(2 * np.pi * post.TRANSIENT_CARRIER * time)
    # a tenth of the power until 10 ns, then all of it: 0.1 uW, then 1 uW
    high = time >= 10e-9
    amplitude = np.where(high, 1.0, 1 / math.sqrt(10))
    detector = low_change * (1 - np.exp(-time / 3e-9))
    detector = np.where(high, low_change + (high_change - low_change) * (1 - np.exp(-(time - 10e-9) / 3e-9)), detector)
    _write(folder / "sqlaw_tran.txt", ["time", "vload", "iload", "vdetector"],
           np.array([time, 0.1 * amplitude * carrier, 20e-6 * amplitude * carrier, 0.5 + detector]).T)


@pytest.mark.parametrize("low_change, high_change, compression", [(1e-3, 10e-3, 0.0), (1e-3, 5e-3, 3.0103), (2e-3, 10e-3, 3.0103), (1e-3, 20e-3, -3.0103)])
def test_sqlaw_compression(tmp_path, low_change, high_change, compression):
    _sqlaw_data(tmp_path, low_change, high_change)
    figures = post.sqlaw(tmp_path)
    assert figures["compression_db"] == pytest.approx(compression, abs=0.01)
    assert figures["test_pdel_nw"] == pytest.approx(1000.0, rel=3e-3)


def test_sqlaw_without_a_response_fails(tmp_path):
    _sqlaw_data(tmp_path, 0.0, 0.0)
    with pytest.raises(measure.MeasureError):
        post.sqlaw(tmp_path)


def test_transient_carrier_is_the_prewarped_140_ghz_of_the_decks():
    # the trapezoidal rule maps a tone at f onto tan(pi f h) / (pi h)
    h = post.TRANSIENT_STEP
    assert math.tan(math.pi * post.TRANSIENT_CARRIER * h) / (math.pi * h) == pytest.approx(140e9, rel=2e-6)
    fixture = (Path(__file__).resolve().parent.parent / "benches/fixture.sp").read_text()
    found = re.findall(r"^\.param carrier_tran = (\S+)g$", fixture, re.M)
    assert [float(value) * 1e9 for value in found] == [pytest.approx(post.TRANSIENT_CARRIER, rel=1e-9)]


def _calib_data(folder, table_code=12, floor_code="9.000000e+00", codes=range(64)):
    # noise power into a 20 mS load: 1 nW at code 0 and 0.25 uW a code above it, flat over
    # 5 to 300 GHz; gain 40 dB at code 63, falling 0.5 dB a code
    frequency = np.linspace(5e9, 300e9, 60)
    conductance = np.full_like(frequency, 20e-3)
    zero = np.zeros_like(frequency)
    for code in codes:
        power = 1e-9 + 0.25e-6 * code
        density = np.sqrt(power / (295e9 * 20e-3)) * np.ones_like(frequency)
        gain = 10 ** ((40 - 0.5 * (63 - code)) / 10)
        vload = np.full_like(frequency, math.sqrt(2 * gain / (8 * 50) * 50))
        _write(folder / f"calib_noise_{code}.txt",
               ["frequency", "output_noise", "conductance", "vload", "vload", "iload", "iload", "vsource", "vsource"],
               np.array([frequency, density, conductance, vload, zero, vload / 50, zero,
                         np.ones_like(frequency), zero]).T)
    _write(folder / "calib_video.txt", ["frequency", "vvideo_in", "vvideo_in", "vvideo_out", "vvideo_out"],
           [[1e4, 1e-3, 0, 2e-3, 0]])
    # 1 uW delivered, detector 10 mV a uW with a 3 ns approach: 20 kV/W with the video gain of 2
    time = np.arange(0, 14e-9, 0.25e-12)
    carrier = np.sin(2 * np.pi * post.TRANSIENT_CARRIER * time)
    detector = 10e-3 * (1 - np.exp(-time / 3e-9))
    _write(folder / "calib_tran.txt", ["time", "vload", "iload", "vdetector"],
           np.array([time, 0.1 * carrier, 20e-6 * carrier, detector]).T)
    (folder / "run.log").write_text(f"table_code = {table_code}\nfloor_code = {floor_code}\n")


def test_calib_known_answer(tmp_path):
    # 20 kV/W x 0.25 uW is 5 mV a code, so code 20 rises exactly 100 mV and 21 rises 105 mV
    _calib_data(tmp_path, table_code=21)
    figures = post.calib(tmp_path)
    assert figures["rdv_kvw"] == pytest.approx(20.0, rel=5e-3)
    assert figures["code_rule"] in (19, 20)
    assert figures["rise_above_mv"] == pytest.approx(5 * (figures["code_rule"] + 1), rel=5e-3)
    assert figures["table_error"] == figures["code_rule"] - 21
    assert figures["gain_top_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["gain_step_max_db"] == pytest.approx(0.5, abs=1e-6)
    assert figures["code_floor"] == 9
    assert figures["gain_step_from_code"] == 9
    assert figures["gain_floor_db"] == pytest.approx(40 - 0.5 * 54, abs=1e-6)


def _scale_gain(folder, code, db):
    path = folder / f"calib_noise_{code}.txt"
    names = path.read_text().splitlines()[0].split()
    data = np.loadtxt(path, skiprows=1)
    for column in (3, 5):
        data[:, column] *= 10 ** (db / 20)
    _write(path, names, data)


def test_calib_gain_step_starts_at_the_floor_code(tmp_path):
    # 6 dB off code 11 makes a step of 6.5 dB from code 11 to 12, which counts only once the
    # floor code reaches down to 11
    _calib_data(tmp_path, table_code=20, floor_code="1.200000e+01")
    _scale_gain(tmp_path, 11, -6.0)
    figures = post.calib(tmp_path)
    assert figures["code_floor"] == 12
    assert figures["gain_step_from_code"] == 12
    assert figures["gain_floor_db"] == pytest.approx(40 - 0.5 * 51, abs=1e-6)
    assert figures["gain_step_max_db"] == pytest.approx(0.5, abs=1e-6)
    (tmp_path / "run.log").write_text("table_code = 20\nfloor_code = 11\n")
    figures = post.calib(tmp_path)
    assert figures["gain_step_from_code"] == 11
    assert figures["gain_step_max_db"] == pytest.approx(6.5, abs=1e-6)


@pytest.mark.parametrize("log", ["table_code = 20\n", "table_code = 20\nfloor_code = nine\n",
                                 "table_code = 20\nfloor_code = 9.4\n", "table_code = 20\nfloor_code = 64\n",
                                 "table_code = 20\nfloor_code = -1\n",
                                 "table_code = 20\nfloor_code = 9\nfloor_code = 9\n"])
def test_calib_without_a_floor_code_fails(tmp_path, capsys, log):
    _calib_data(tmp_path, table_code=20)
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(measure.MeasureError):
        post.calib(tmp_path)
    assert post.main(["calib", "--folder", str(tmp_path)]) == 1
    assert "floor code" in capsys.readouterr().out


def test_calib_without_a_gain_above_the_floor_code_fails(tmp_path):
    # code 9 is under the pick, so the rule alone would let it pass
    _calib_data(tmp_path, table_code=20, codes=[code for code in range(64) if code != 9])
    with pytest.raises(measure.MeasureError):
        post.calib(tmp_path)


def test_calib_without_a_code_fails(tmp_path):
    _calib_data(tmp_path, codes=[code for code in range(64) if code != 25])
    with pytest.raises(measure.MeasureError):
        post.calib(tmp_path)


def test_calib_without_table_code_fails(tmp_path):
    _calib_data(tmp_path)
    (tmp_path / "run.log").write_text("table_code = twelve\nfloor_code = 9\n")
    with pytest.raises(measure.MeasureError):
        post.calib(tmp_path)

STANDIN_CARRIER = 129.551065e9


def _headroom_data(folder, rest_change, with_change, standin_carrier=STANDIN_CARRIER, standin_phase=0.0, log=True):
    frequency = np.linspace(1e9, 300e9, 60)
    zero = np.zeros_like(frequency)
    _write(folder / "headroom_ac.txt", ["frequency", "vload", "vload", "iload", "iload"],
           np.array([frequency, np.ones_like(frequency), zero, np.full_like(frequency, 0.02), zero]).T)
    # 2 uW of white noise into 50 ohm over 299 GHz
    density = math.sqrt(2e-6 / (0.02 * 299e9))
    _write(folder / "headroom_noise.txt", ["frequency", "output_noise"], np.array([frequency, np.full_like(frequency, density)]).T)

    # signal 1 uW in the first two segments, stand-in 3 uW from the second on, into 50 ohm
    segment = post.HEADROOM_SEGMENT
    time = np.arange(0, 3 * segment, 1e-12)
    signal = math.sqrt(2 * 50 * 1e-6) * np.sin(2 * np.pi * post.TRANSIENT_CARRIER * time) * (time < 2 * segment)
    standin = math.sqrt(2 * 50 * 3e-6) * np.sin(2 * np.pi * standin_carrier * time + standin_phase) * (time >= segment)
    vload = signal + standin

    # DETP falls 20, then 40 more, then rises 15 mV, each with a 3 ns time constant; DETN sits still
    levels = [1.40, 1.38, 1.34, 1.355]
    detp = np.full_like(time, levels[0])
    for index in range(3):
        after = time >= index * segment
        detp[after] = levels[index] + (levels[index + 1] - levels[index]) * (1 - np.exp(-(time[after] - index * segment) / 3e-9))
    detn = np.full_like(time, 1.41)
    # the cascodes hold the collectors near 0.6 V, the main pair's sagging 1 mV a volt of DETP
    colp = 0.6 + 1e-3 * (detp - levels[0])
    coln = np.full_like(time, 0.6)
    np.savetxt(folder / "headroom_tran.txt",
               np.array([time, vload, vload / 50, detp, detn, colp, coln, np.full_like(time, 2e-3)]).T,
               header=" time vload iload detp detn colp coln vssdet", comments="")

    vout = [0.0, rest_change, 0.3 + with_change, 0.3]
    _write(folder / "headroom_video.txt", ["v-sweep", "detp", "detn", "vout"],
           np.array([np.arange(4.0), levels, np.full(4, 1.41), vout]).T)
    if log:
        (folder / "run.log").write_text(f"source_temp_c = 27\nstandin_tran_hz = {standin_carrier:.9e}\n")


@pytest.mark.parametrize("rest_change, with_change, expected", [(0.1, 0.1, 0.0), (0.1, 0.05, 3.0103), (0.05, 0.1, 3.0103), (0.1, 0.0794328, 1.0)])
def test_headroom_figures(tmp_path, rest_change, with_change, expected):
    _headroom_data(tmp_path, rest_change, with_change)
    figures = post.headroom(tmp_path)
    assert figures["headroom_db"] == pytest.approx(expected, abs=1e-4)
    assert figures["dv_rest_mv"] == pytest.approx(rest_change * 1e3)
    assert figures["dv_with_mv"] == pytest.approx(with_change * 1e3)
    assert figures["noise_pdel_nw"] == pytest.approx(2000.0, rel=1e-6)
    assert figures["signal_pdel_nw"] == pytest.approx(1000.0, rel=2e-3)
    assert figures["signal_with_pdel_nw"] == pytest.approx(1000.0, rel=2e-3)
    assert figures["standin_pdel_nw"] == pytest.approx(3000.0, rel=2e-3)
    # DETN - DETP: 20 mV from rest, 40 mV on the stand-in, 70 mV at the largest power
    assert figures["ddet_rest_mv"] == pytest.approx(20.0, abs=1e-3)
    assert figures["ddet_with_mv"] == pytest.approx(15.0, abs=1e-3)
    assert figures["video_in_high_mv"] == pytest.approx(70.0, abs=1e-3)
    assert figures["det_vce_min_v"] == pytest.approx(0.59794, abs=2e-6)
    assert figures["casc_vds_min_v"] == pytest.approx(0.74006, abs=2e-6)


@pytest.mark.parametrize("carrier, phase", [(STANDIN_CARRIER, 0.0), (STANDIN_CARRIER, 2.0), (149.311766e9, 0.0)])
def test_headroom_powers_do_not_see_the_standin_carrier_or_phase(tmp_path, carrier, phase):
    _headroom_data(tmp_path, 0.1, 0.09, standin_carrier=carrier, standin_phase=phase)
    figures = post.headroom(tmp_path)
    assert figures["signal_with_pdel_nw"] == pytest.approx(1000.0, rel=2e-3)
    assert figures["standin_pdel_nw"] == pytest.approx(3000.0, rel=2e-3)


def test_headroom_of_a_saturated_chain_fails_its_row(tmp_path):
    _headroom_data(tmp_path, 0.1, -0.01)
    assert post.headroom(tmp_path)["headroom_db"] == float("inf")


def test_headroom_without_a_response_from_rest_fails(tmp_path):
    _headroom_data(tmp_path, -0.1, 0.1)
    with pytest.raises(measure.MeasureError):
        post.headroom(tmp_path)


def test_headroom_refuses_video_states_off_the_transient(tmp_path):
    _headroom_data(tmp_path, 0.1, 0.1)
    lines = (tmp_path / "headroom_video.txt").read_text().splitlines()
    words = lines[3].split()
    words[1] = f"{float(words[1]) + 1e-3:.10e}"
    lines[3] = " " + " ".join(words)
    (tmp_path / "headroom_video.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="detp"):
        post.headroom(tmp_path)


@pytest.mark.parametrize("damage", ["no video", "garbled video", "three states", "no carrier", "no noise"])
def test_headroom_with_missing_or_garbled_input_fails(tmp_path, damage):
    _headroom_data(tmp_path, 0.1, 0.1, log=damage != "no carrier")
    video = tmp_path / "headroom_video.txt"
    if damage == "no video":
        video.unlink()
    elif damage == "garbled video":
        video.write_text(video.read_text().replace("e-01", "e-0x", 1))
    elif damage == "three states":
        video.write_text("\n".join(video.read_text().splitlines()[:4]) + "\n")
    elif damage == "no carrier":
        (tmp_path / "run.log").write_text("source_temp_c = 27\n")
    else:
        (tmp_path / "headroom_noise.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.headroom(tmp_path)


def test_headroom_deck_segments_and_standin_carrier_match_post():
    deck = (Path(__file__).resolve().parent.parent / "benches/headroom.sp").read_text()
    assert re.findall(r"^\.param segment = (\S+)n$", deck, re.M) == [f"{post.HEADROOM_SEGMENT * 1e9:g}"]
    h = post.TRANSIENT_STEP
    # the deck pre-warps the stand-in as fixture.sp does the carrier
    for nominal, drive in ((130e9, STANDIN_CARRIER), (150e9, 149.311766e9)):
        assert math.atan(math.pi * nominal * h) / (math.pi * h) == pytest.approx(drive, rel=1e-8)


@pytest.mark.parametrize("step", [2e-3, 0.7])
def test_chain_extrapolates_the_video_pole(tmp_path, step):
    # the drive at 4 to 6 ns and a 16 ns pole: at 26 ns the output has 72% of its step
    time = np.arange(0, 26e-9, 0.25e-12)
    ripple = 1e-4 * np.sin(2 * np.pi * post.TRANSIENT_CARRIER * time)
    rise = np.where(time < 5e-9, 0.0, step * (1 - np.exp(-(time - 5e-9) / 16e-9)))
    _write(tmp_path / "chain_tran.txt", ["time", "vout"], np.array([time, 0.01 + rise + ripple]).T)
    figures = post.chain(tmp_path)
    assert figures["dv_mv"] == pytest.approx(step * 1e3, rel=0.01)
    assert figures["dv_last_window_mv"] < 0.8 * step * 1e3


def test_chain_without_data_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.chain(tmp_path)


def _loopstep_data(path, zetas):
    time = np.linspace(1.5e-6, 3e-6, 3001)
    after = np.clip(time - 2e-6, 0, None)
    columns = [time]
    for zeta in zetas:
        omega = 2 * np.pi * 20e6
        root = np.sqrt(1 - zeta ** 2)
        shape = 1 - np.exp(-zeta * omega * after) * (np.cos(omega * root * after) + zeta / root * np.sin(omega * root * after))
        columns.append(6e-3 + 40e-6 * np.where(time < 2e-6, 0.0, shape))
    with open(path, "w") as handle:
        handle.write("time i_stage1 i_stage2 i_stage3 i_stage4\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def _overshoot(zeta):
    return 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))


def test_loopstep_takes_the_worst_stage(tmp_path):
    _loopstep_data(tmp_path / "loopstep_0.txt", (0.7, 0.3, 0.5, 0.6))
    _loopstep_data(tmp_path / "loopstep_1.txt", (0.7, 0.7, 0.7, 0.7))
    figures = post.loopstep(tmp_path)
    assert figures["overshoot_pct"] == pytest.approx(_overshoot(0.3), rel=0.02)
    assert figures["overshoot_pct"] == figures["overshoot_pct2"]


@pytest.mark.parametrize("worse", ["loopstep_0.txt", "loopstep_1.txt"])
def test_loopstep_takes_the_worse_code(tmp_path, worse):
    for name in ("loopstep_0.txt", "loopstep_1.txt"):
        _loopstep_data(tmp_path / name, (0.7, 0.7, 0.3, 0.7) if name == worse else (0.5, 0.7, 0.7, 0.7))
    figures = post.loopstep(tmp_path)
    assert figures["overshoot_pct"] == pytest.approx(_overshoot(0.3), rel=0.02)
    other = "overshoot_code_pct" if worse.endswith("1.txt") else "overshoot_floor_pct"
    assert figures[other] == pytest.approx(_overshoot(0.5), rel=0.02)
    stage = "overshoot_floor_pct3" if worse.endswith("1.txt") else "overshoot_pct3"
    assert figures[stage] == figures["overshoot_pct"]


def test_loopstep_without_the_floor_code_fails(tmp_path):
    _loopstep_data(tmp_path / "loopstep_0.txt", (0.7, 0.3, 0.5, 0.6))
    with pytest.raises(measure.MeasureError):
        post.loopstep(tmp_path)


def test_loopstep_without_its_data_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.loopstep(tmp_path)


def test_calib_gain_step_reaches_down_to_the_code_picked(tmp_path):
    # 20 kV/W x 1 uW a code puts the rule on code 4, under the floor code, so the steps from 4 count
    _calib_data(tmp_path, table_code=4)
    for code in range(64):
        path = tmp_path / f"calib_noise_{code}.txt"
        lines = path.read_text().splitlines()
        power = 1e-9 + 1e-6 * code
        density = math.sqrt(power / (295e9 * 20e-3))
        rows = [lines[0]] + [" ".join([line.split()[0], f"{density:.9e}"] + line.split()[2:]) for line in lines[1:]]
        path.write_text("\n".join(rows) + "\n")
    figures = post.calib(tmp_path)
    assert figures["code_rule"] == 4
    assert figures["gain_step_from_code"] == 4
    assert figures["gain_step_from_db"] == pytest.approx(40 - 0.5 * 59, abs=1e-6)
