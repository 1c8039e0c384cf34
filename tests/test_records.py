import math

import numpy as np
import pytest

from ustpixel import measure, records

NOISE_LOG = """\
frequency = 1.0000000000e+02
onoise_n.xpix.xcore.xdet.xrdp.nr1 = 3.0000000000e-09
onoise_n.xpix.xcore.xdet.xrdp.nr1_body 1/f noise = 2.9000000000e-09
onoise_n.xpix.xcore.xdet.xrdp.nr1_end 1 resistance thermal noise = 1.0000000000e-10
onoise_q.xpix.xcore.xdet.xq1_01.qnpn13g2 = 4.0000000000e-09
onoise_q.xpix.xcore.xdet.xq1_01.qnpn13g2_ib = 3.0000000000e-09
onoise_q.xpix.xcore.xdet.xq1_02.qnpn13g2 = 4.0000000000e-09
onoise_q.xpix.xcore.xdet.xq1_02.qnpn13g2_1overfbe = 2.0000000000e-09
onoise_rsource = 1.0000000000e-09
onoise_spectrum = {total:.10e}
nep_fw = 1.5
"""


def _log(total=math.sqrt(9 + 16 + 16 + 1) * 1e-9):
    return NOISE_LOG.format(total=total)


def test_devices_are_the_names_without_a_parent():
    total, devices = records.noise_by_device(_log())
    assert set(devices) == {"n.xpix.xcore.xdet.xrdp.nr1", "q.xpix.xcore.xdet.xq1_01.qnpn13g2",
                            "q.xpix.xcore.xdet.xq1_02.qnpn13g2", "rsource"}
    assert sum(value ** 2 for value in devices.values()) == pytest.approx(total ** 2)


def test_units_of_an_array_make_one_group():
    assert records.instance_of("q.xpix.xcore.xdet.xq1_01.qnpn13g2") == "xpix.xcore.xdet.xq1_01"
    assert records.group_of("q.xpix.xcore.xdet.xq1_08.qnpn13g2") == "xpix.xcore.xdet.xq1"
    assert records.group_of("rsource") == "rsource"


def test_nepmc_shares(tmp_path):
    (tmp_path / "run.log").write_text(_log())
    figures = records.nepmc(tmp_path)
    assert figures["nep_fw"] == 1.5
    assert figures["share_xpix_xcore_xdet_xq1_pct"] == pytest.approx(100 * 32 / 42)
    assert figures["vn100_n_xpix_xcore_xdet_xrdp_nr1_nv"] == pytest.approx(3.0)


def test_nepmc_fails_when_the_devices_miss_part_of_the_output(tmp_path):
    (tmp_path / "run.log").write_text(_log(total=10e-9))
    with pytest.raises(measure.MeasureError):
        records.nepmc(tmp_path)


def test_nepmc_fails_without_a_number(tmp_path):
    (tmp_path / "run.log").write_text(_log().replace("nep_fw = 1.5", "nep_fw = failed,"))
    with pytest.raises(measure.MeasureError):
        records.nepmc(tmp_path)


def _raw(path, time, columns):
    names = ["time"] + list(columns)
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, moment in enumerate(time):
        lines.append(f" {point}\t{moment:.12e}")
        lines += [f"\t{columns[name][point]:.12e}" for name in columns]
    path.write_text("\n".join(lines) + "\n")


def test_pdnodes_finds_the_moving_node(tmp_path):
    time = np.linspace(0, 2.1e-6, 2101)
    _raw(tmp_path / "pdown_nodes.raw", time, {
        "v(still)": np.full_like(time, 2.0),
        "v(xpix.slow)": 1.0 - 0.5 * np.exp(-time / 1e-6),
    })
    figures = records.pdnodes(tmp_path)
    change = 0.5 * (math.exp(-1.1) - math.exp(-2.1)) * 1e3
    assert next(iter(figures)) == "dv_xpix_slow_mv"
    assert figures["dv_xpix_slow_mv"] == pytest.approx(change, rel=1e-3)
    assert figures["dv_still_mv"] == 0


def test_raw_with_missing_values_fails(tmp_path):
    time = np.linspace(0, 2.1e-6, 11)
    _raw(tmp_path / "pdown_nodes.raw", time, {"v(a)": time})
    text = (tmp_path / "pdown_nodes.raw").read_text().rsplit("\n", 3)[0]
    (tmp_path / "pdown_nodes.raw").write_text(text)
    with pytest.raises(measure.MeasureError):
        records.read_ascii_raw(tmp_path / "pdown_nodes.raw")
