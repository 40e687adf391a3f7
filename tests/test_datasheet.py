import json
import shutil
from pathlib import Path

import pytest

from peaknull import datasheet, runs

CASE = Path(__file__).resolve().parent / "cases" / "signoff_run"


@pytest.fixture
def run(tmp_path):
    """The case run with its hg command.log copied to every corner of both modes."""
    folder = tmp_path / "peak_null"
    shutil.copytree(CASE, folder)
    for bench in (*runs.MODES, "model"):
        log = CASE / "spec" / ("hg" if bench in runs.MODES else bench) / "tt" / "command.log"
        for corner in runs.CORNERS:
            (folder / "spec" / bench / corner).mkdir(parents=True, exist_ok=True)
            shutil.copy(log, folder / "spec" / bench / corner / "command.log")
    return folder


def test_noise_row_known_answer():
    row = datasheet.noise_row(CASE / "spec" / "hg" / "tt" / "command.log")
    assert row == {"code": 5, "search": 6, "untrimmed": 4.5, "trimmed": 4.1, "at_test": 3.3}


def test_tables_known_answer(run, capsys):
    datasheet.main([str(run)])
    text = capsys.readouterr().out
    assert "| s21_hg | at least 12 | 12.5 dB | ss_hot | extracted | met |" in text
    assert "| s21_lp | at least 8 | 7.5 dB | ss_hot | extracted | unmet |" in text
    assert "| model_nf |  | not measured |  |  | unmet |" in text
    assert "| nf_4g (stretch) | at most 4 | 3.3 dB | tt | extracted | met |" in text
    assert "| HG | tt | 5 | 6 | 4.500 dB | 4.100 dB | 3.300 dB |" in text
    assert "| LP | ff_hot | 5 | 6 | 4.500 dB | 4.100 dB | 3.300 dB |" in text
    assert "| HG | ss_cold | 7 | 3.144 / 3.176 dB | 13.88, 18.57, 17.63 dB | 13.85, 18.49, 17.78 dB |" in text
    assert "| LP | tt | 7 | 4.144 / 4.176 dB | 9.88, 14.57, 13.63 dB | 9.85, 14.49, 13.78 dB |" in text
    assert "| HG | 12.500 mW |" in text and "| LP | 6.400 mW |" in text


def test_schematic_core_named(run):
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["notes"][0] = "lna_core, lna_buf: simulated from the SPICE netlist"
    assert "| s21_hg | at least 12 | 12.5 dB | ss_hot | schematic | met |" in datasheet.spec_table(report)


def test_missing_corner_fails(run):
    shutil.rmtree(run / "spec" / "lp" / "ss_cold")
    with pytest.raises(SystemExit, match="lp at ss_cold"):
        datasheet.main([str(run)])


def test_garbled_log_fails(run):
    log = run / "spec" / "hg" / "ff_cold" / "command.log"
    log.write_text(log.read_text().replace("nf_max_db = 4.100", "nf_max_db = n/a"))
    with pytest.raises(SystemExit, match="nf_max_db = n/a"):
        datasheet.main([str(run)])


def test_missing_power_fails(run):
    path = run / "spec" / "tran" / "tt" / "run.log"
    path.write_text(path.read_text().replace("power_lp_mw", "power_lp_w"))
    with pytest.raises(SystemExit, match="power_lp_mw"):
        datasheet.main([str(run)])


def test_model_rows_name_the_model(run):
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["items"].append(
        {"name": "model_nf", "status": "pass", "text": "0.064 dB (at most 0.5) at ss_hot"})
    assert "| model_nf | at most 0.5 | 0.064 dB | ss_hot | model, extracted | met |" in datasheet.spec_table(report)


def test_row_conditions_kept_with_the_corner(run):
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["items"].append(
        {"name": "s21_hg_low_supply", "status": "fail",
         "text": "11.684 dB (at least 12) at ff_hot temp=85.0 vdd=1.08; 5 values from 11.684 to 12.502, 2 outside"})
    row = "| s21_hg_low_supply | at least 12 | 11.68 dB | ff_hot temp=85.0 vdd=1.08 | extracted | unmet |"
    assert row in datasheet.spec_table(report)


def test_fill_rewrites_marked_blocks(run, tmp_path):
    document = tmp_path / "datasheet.md"
    blocks = "".join(f"## {name}\n<!-- begin {name} -->\nstale text\n<!-- end {name} -->\n"
                     for name in ("spec", "noise", "model", "power"))
    document.write_text("# Datasheet\n" + blocks + "tail\n")
    datasheet.fill(document, run)
    text = document.read_text()
    assert "stale text" not in text and text.endswith("tail\n")
    assert "| HG | 12.500 mW |" in text


def test_fill_without_markers_fails(run, tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text("# Datasheet\n<!-- begin spec -->\n")
    with pytest.raises(ValueError, match="begin"):
        datasheet.fill(document, run)
