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


def write_codestep(path, rising, tau=50e-9, step_mv=20.0):
    """A code edge at 3 us and an output that settles exponentially by step_mv."""
    time = np.linspace(0, 6e-6, 6001)
    level = 1.9 if not rising else 0.0
    pin = np.where(time < 3e-6, level, 1.9 - level)
    after = np.clip(time - 3e-6, 0, None)
    out = np.where(time < 3e-6, 0.0, step_mv * 1e-3 * np.exp(-after / tau))
    supply = np.where(time < 3e-6, 0.026, 0.020 + 0.006 * np.exp(-after / tau))
    with open(path / "codestep.txt", "w") as handle:
        handle.write("time code_pin v_out i_vdd\n")
        for row in zip(time, pin, out, supply):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_codestep_settling_has_a_known_answer(tmp_path):
    write_codestep(tmp_path, rising=False)
    figures = records.codestep(tmp_path)
    # 20 mV to 1 mV takes tau ln 20; 6 mA to 1% of 20 mA takes tau ln 30
    assert figures["t_out_ns"] == pytest.approx(50 * math.log(20), rel=0.02)
    assert figures["t_supply_1pc_ns"] == pytest.approx(50 * math.log(30), rel=0.02)


def test_codestep_reads_either_edge(tmp_path):
    write_codestep(tmp_path, rising=True, tau=100e-9)
    figures = records.codestep(tmp_path)
    assert figures["t_out_ns"] == pytest.approx(100 * math.log(20), rel=0.02)


def test_codestep_without_an_edge_fails(tmp_path):
    write_codestep(tmp_path, rising=False)
    text = (tmp_path / "codestep.txt").read_text().splitlines()
    rows = [text[0]] + [" ".join([line.split()[0], "1.9"] + line.split()[2:]) for line in text[1:]]
    (tmp_path / "codestep.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(measure.MeasureError):
        records.codestep(tmp_path)


def test_codestep_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        records.codestep(tmp_path)
