import math
import re
from pathlib import Path

import numpy as np
import pytest

from ustpixel import calibration, measure, post

ROOT = Path(__file__).resolve().parent.parent
TIME = np.arange(0, 3e-9 + 1e-16, 0.5e-12)
NODES = post.KICK_RF_NODES + post.KICK_SETTLING_NODES


def _ring(decay, amplitude=5e-3, frequency=140e9):
    # 2.4 ns between the windows is exactly 336 periods, so the ratio is exp(-2.4 ns / decay)
    return amplitude * np.exp(-TIME / decay) * np.sin(2 * np.pi * frequency * TIME)


def _write_code(folder, code, decays=None, drop=None, late_tone=None):
    decays = decays or {}
    columns, names = [TIME], ["time"]
    for node in NODES:
        if node == drop:
            continue
        level = 2.0 if node in post.KICK_SETTLING_NODES else 0.0
        signal = level - 50e-6 * np.exp(-TIME / 9e-9) + _ring(decays.get(node, 0.1e-9))
        if node == late_tone:
            signal = signal + 1e-6 * np.sin(2 * np.pi * 135e9 * TIME)
        names.append(node)
        columns.append(signal)
    np.savetxt(folder / f"kick_code{code}.txt", np.array(columns).T, fmt="%.10e", header=" ".join(names), comments="")


def _log(folder, table=14, top=calibration.TOP_CODE, floor=9):
    (folder / "run.log").write_text(f"table_code = {table}\ntop_code = {top}\nfloor_code = {floor}\n")


@pytest.mark.parametrize("worst_code, node", [(14, "cb3"), (calibration.TOP_CODE, "rfout"), (9, "c2")])
def test_kick_takes_the_worst_node_and_code(tmp_path, worst_code, node):
    _log(tmp_path)
    for code in (9, 14, calibration.TOP_CODE):
        decays = {name: 0.2e-9 for name in post.KICK_RF_NODES}
        if code == worst_code:
            decays[node] = 0.39e-9
        _write_code(tmp_path, code, decays)
    figures = post.kick(tmp_path)
    expected = math.exp(-2.4 / 0.39)
    role = {9: "floor", 14: "table", calibration.TOP_CODE: "top"}[worst_code]
    assert figures["ring_ratio_max"] == pytest.approx(expected, rel=0.05)
    assert figures[f"{role}_{node}_ratio"] == figures["ring_ratio_max"]
    assert figures["ring_decay_ns"] == pytest.approx(0.39, rel=0.01)
    others = [figures[f"{other}_ring_ratio_max"] for other in post.KICK_ROLES if other != role]
    assert max(others) < expected / 100
    assert figures["settle_index_max"] < 1


def test_kick_growth_gives_no_decay_time(tmp_path):
    _log(tmp_path)
    for code in (9, 14, calibration.TOP_CODE):
        _write_code(tmp_path, code, {"cb2": -2e-9} if code == calibration.TOP_CODE else {})
    figures = post.kick(tmp_path)
    assert figures["ring_ratio_max"] == pytest.approx(math.exp(1.2), rel=0.05)
    assert figures["ring_growth_ns"] == pytest.approx(2.0, rel=0.01)
    assert "ring_decay_ns" not in figures


@pytest.mark.parametrize("code, node", [(9, "vdd"), (calibration.TOP_CODE, "vloc2"), (14, "vcas")])
def test_kick_settling_index_sees_a_tone_on_a_supply(tmp_path, code, node):
    _log(tmp_path)
    for each in (9, 14, calibration.TOP_CODE):
        _write_code(tmp_path, each, late_tone=node if each == code else None)
    figures = post.kick(tmp_path)
    role = {9: "floor", 14: "table", calibration.TOP_CODE: "top"}[code]
    assert figures["settle_index_max"] > 1
    assert figures["settle_index_max"] == figures[f"{role}_{node}_index"]
    assert figures[f"{role}_{node}_half_ratio"] == pytest.approx(1, rel=0.1)


def test_kick_runs_a_shared_code_once(tmp_path):
    _log(tmp_path, table=calibration.TOP_CODE)
    for code in (9, calibration.TOP_CODE):
        _write_code(tmp_path, code)
    figures = post.kick(tmp_path)
    assert figures["table_ring_ratio_max"] == figures["top_ring_ratio_max"]


@pytest.mark.parametrize("damage", ["no file", "no node", "garbled", "no floor code", "wrong top code",
                                    "code off its integer", "code out of range", "no log"])
def test_kick_with_missing_or_garbled_input_fails(tmp_path, capsys, damage):
    _log(tmp_path)
    for code in (9, 14, calibration.TOP_CODE):
        _write_code(tmp_path, code, drop="cb4" if damage == "no node" and code == 14 else None)
    if damage == "no file":
        (tmp_path / "kick_code9.txt").unlink()
    elif damage == "garbled":
        path = tmp_path / f"kick_code{calibration.TOP_CODE}.txt"
        lines = path.read_text().splitlines()
        lines[4000] = lines[4000].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "no floor code":
        (tmp_path / "run.log").write_text("table_code = 14\ntop_code = 63\n")
    elif damage == "wrong top code":
        _log(tmp_path, top=calibration.TOP_CODE - 1)
    elif damage == "code off its integer":
        _log(tmp_path, table=13.5)
    elif damage == "code out of range":
        _log(tmp_path, floor=-1)
    elif damage == "no log":
        (tmp_path / "run.log").unlink()
    with pytest.raises(measure.MeasureError):
        post.kick(tmp_path)
    assert post.main(["kick", "--folder", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().out


def test_kick_deck_writes_the_nodes_and_codes_that_post_reads():
    deck = (ROOT / "benches" / "kick.sp").read_text()
    written = re.search(r"^\s*wrdata kick_code\{\$code\}\.txt (.+)$", deck, re.M).group(1).split()
    assert tuple(written) == NODES
    assert re.search(r"^echo top_code = (\d+)$", deck, re.M).group(1) == str(calibration.TOP_CODE)
    assert re.search(r"^foreach code \$floor_code \$table_code (\d+)$", deck, re.M).group(1) == str(calibration.TOP_CODE)
    stop = re.search(r"^\s*tran 0\.25p (\S+)n 0 0\.25p$", deck, re.M).group(1)
    assert float(stop) * 1e-9 > post.KICK_LATE[1]
