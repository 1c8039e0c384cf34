import shutil
from pathlib import Path

import pytest

from tools import datasheet

ROOT = Path(__file__).resolve().parent.parent
CASES = Path("tests/cases/datasheet")
CONFIG = CASES / "pixel.toml"


@pytest.fixture
def config():
    return datasheet.load_config(CONFIG, root=ROOT)


def _run(config, folder, extracted=True):
    label = "extracted" if extracted else "schematic"
    return datasheet.load_run(label, f"{label} run", folder / "values.csv", config, extracted=extracted)


def _copy(tmp_path, case, reverse=False):
    folder = tmp_path / case
    shutil.copytree(ROOT / CASES / case, folder)
    if reverse:
        header, *lines = (folder / "values.csv").read_text().splitlines()
        (folder / "values.csv").write_text("\n".join([header] + lines[::-1]) + "\n")
    return folder


def test_includes_add_up(config):
    assert config.corners == ["tt", "slow_hot", "slow_cold", "fast_cold"]
    assert [row.name for row in config.rows][-1] == "lna_transient"
    assert config.row("pd_current").at == {"temp": 85}


@pytest.mark.parametrize("reverse", [False, True])
def test_min_typ_max_over_the_corners(tmp_path, config, reverse):
    run = _run(config, _copy(tmp_path, "extracted", reverse))
    notes = []
    assert datasheet.spread(config.row("responsivity"), run, config, notes) == ["4.25", "345", "1897"]
    assert datasheet.spread(config.row("lna_stability"), run, config, notes) == ["1.0004", "1.0005", "1.0006"]
    assert datasheet.spread(config.row("pd_current"), run, config, notes) == ["5.2", "11.8", "32.4"]
    assert notes == []


def test_a_row_judged_at_fewer_corners_keeps_to_them(tmp_path, config):
    run = _run(config, _copy(tmp_path, "schematic"), extracted=False)
    notes = []
    assert datasheet.spread(config.row("active_power"), run, config, notes) == ["52.8", "52.8", "52.8"]
    assert notes == []


def test_a_missing_corner_is_not_run(tmp_path, config):
    run = _run(config, _copy(tmp_path, "schematic"), extracted=False)
    notes = []
    assert datasheet.spread(config.row("responsivity"), run, config, notes) == ["not run", "360", "not run"]
    assert notes == ["responsivity, schematic, slow_cold: values.csv holds no value"]


def test_a_row_with_no_value_is_not_run(tmp_path, config):
    run = _run(config, _copy(tmp_path, "extracted"))
    notes = []
    assert datasheet.spread(config.row("lna_transient"), run, config, notes) == ["not run", "0.36", "not run"]
    assert notes == ["lna_transient, extracted, fast_cold: values.csv holds no value"]


def test_a_bench_out_of_the_run_is_named(tmp_path, config):
    run = _run(config, _copy(tmp_path, "schematic"), extracted=False)
    notes = []
    assert datasheet.spread(config.row("pd_current"), run, config, notes) == ["not run"] * 3
    assert datasheet.spread(config.row("lna_gain"), run, config, notes) == ["not run"] * 3
    assert notes[0].endswith("the pdown bench is not in this run")
    assert "lna bench is not in this run" in notes[1]


def test_the_netlist_comes_from_the_cells(tmp_path, config):
    assert _run(config, _copy(tmp_path, "extracted")).netlist == "lna, balun schematic; core extracted by Magic"
    assert _run(config, _copy(tmp_path, "schematic"), extracted=False).netlist == "lna, balun, core schematic"


def test_a_schematic_run_is_refused_as_extracted(tmp_path, config):
    with pytest.raises(datasheet.DatasheetError, match="extracted column"):
        _run(config, _copy(tmp_path, "schematic"), extracted=True)


@pytest.mark.parametrize("reverse", [False, True])
def test_offset_from_the_ends_of_its_spread(tmp_path, config, reverse):
    run = _run(config, _copy(tmp_path, "extracted", reverse))
    table = "\n".join(datasheet.offset_table([config.row("offset")], [run]))

    # ends -125 and 169 mV: mean 22, 3 sigma 147
    assert "     - 22\n     - 147\n     - -125\n     - 169\n" in table


def test_a_missing_file_fails(tmp_path, config):
    with pytest.raises(datasheet.DatasheetError, match="No such file"):
        _run(config, tmp_path / "none")


def test_a_garbled_line_fails(config):
    with pytest.raises(datasheet.DatasheetError, match="values.csv:3: 4 fields"):
        _run(config, ROOT / CASES / "garbled")


@pytest.mark.parametrize("line, message", [
    ("responsivity,tt,3.4.5,MV/W,schematic", "not a number"),
    ("responsivity,tt,nan,MV/W,schematic", "not finite"),
    ("responsivity,tt,345,mV,schematic", "unit"),
    ("responsivity,typical,345,MV/W,schematic", "no corner"),
    ("responsivty,tt,345,MV/W,schematic", "no row"),
    ("responsivity,slow_hot,4.25,MV/W,schematic", "twice"),
])
def test_a_bad_value_fails(tmp_path, config, line, message):
    folder = _copy(tmp_path, "extracted")
    with open(folder / "values.csv", "a") as handle:
        handle.write(line + "\n")
    with pytest.raises(datasheet.DatasheetError, match=message):
        _run(config, folder)


def test_a_wrong_header_fails(tmp_path, config):
    folder = _copy(tmp_path, "extracted")
    text = (folder / "values.csv").read_text()
    (folder / "values.csv").write_text(text.replace("row,where,value", "row,value,where", 1))
    with pytest.raises(datasheet.DatasheetError, match="header"):
        _run(config, folder)


def test_the_tables(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "tables.rst"
    extracted, schematic = _copy(tmp_path, "extracted"), _copy(tmp_path, "schematic")
    assert datasheet.main([str(CONFIG), "--out", str(out), "--extracted", str(extracted / "values.csv"),
                           "--schematic", str(schematic / "values.csv")]) == 0
    text = out.read_text()
    assert text.splitlines()[0].startswith(".. Generated by tools/datasheet.py")
    assert "Model figures" in text and "model_agreement, extracted: the model bench is not in this run" in text
    assert "``make signoff`` (lna, balun schematic; core extracted by Magic)" in text
    assert "- 0\n" not in text


def test_a_failure_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "tables.rst"
    assert datasheet.main([str(CONFIG), "--out", str(out), "--extracted", str(tmp_path / "values.csv")]) == 1
    assert not out.exists()
    assert "datasheet:" in capsys.readouterr().err


def test_the_extracted_run_may_be_left_out(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "tables.rst"
    schematic = _copy(tmp_path, "schematic")
    assert datasheet.main([str(CONFIG), "--out", str(out), "--schematic", str(schematic / "values.csv")]) == 0
    assert "The extracted columns are not run" in out.read_text()
