from pathlib import Path

import pytest

from peaknull.crossings import corners, document, missed, values

BOUNDS = {"gain": (12.0, None, "dB", False), "noise": (None, 5.0, "dB", False),
          "window": (4.0, 4.0, "", False)}
CROSSINGS = [{"name": "ss_cold_rlow", "process": "ss", "vdd": 1.08, "temp": -20, "res": "bcs"},
             {"name": "ff_hot_lowv", "process": "ff", "vdd": 1.08, "temp": 85, "res": "bcs"},
             {"name": "ff_cold_rhigh", "process": "ff", "vdd": 1.32, "temp": -20, "res": "wcs"}]


def test_missed_on_each_side():
    assert missed(11.9, BOUNDS["gain"]) and not missed(12.0, BOUNDS["gain"])
    assert missed(5.01, BOUNDS["noise"]) and not missed(4.99, BOUNDS["noise"])
    assert missed(3.0, BOUNDS["window"]) and missed(5.0, BOUNDS["window"])
    assert not missed(4.0, BOUNDS["window"])


def test_document_marks_misses_and_absent_corners():
    found = {("gain", "ss_cold_rlow"): 11.5, ("gain", "ff_hot_lowv"): 13.0,
             ("noise", "ss_cold_rlow"): 4.2}
    text = document(found, BOUNDS, CROSSINGS, "make crossings")
    gain = next(line for line in text.splitlines() if line.startswith("| gain "))
    noise = next(line for line in text.splitlines() if line.startswith("| noise "))
    assert "11.5 dB missed" in gain and "13 dB |" in gain and "not run" in gain
    assert "4.2 dB |" in noise and "missed" not in noise


def test_row_at_its_own_conditions_left_out():
    found = {("gain", "ff_hot_lowv"): 12.5, ("noise", "ff_hot_lowv temp=85 vdd=1.08"): 4.0}
    text = document(found, BOUNDS, CROSSINGS, "make crossings")
    assert "| gain " in text and "| noise " not in text


def test_row_without_limit_fails():
    with pytest.raises(ValueError):
        document({("unknown", "ss_cold_rlow"): 1.0}, BOUNDS, CROSSINGS, "make crossings")


def test_values_read_and_garbled(tmp_path):
    good = tmp_path / "good.csv"
    good.write_text("row,where,value,unit,netlist\ngain,ss_cold_rlow,12.5,dB,schematic\n")
    assert values(good) == {("gain", "ss_cold_rlow"): 12.5}
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\ngain,ss_cold_rlow,twelve,dB,schematic\n")
    with pytest.raises(ValueError):
        values(bad)
    with pytest.raises(ValueError):
        values(tmp_path / "missing.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError):
        values(empty)


def test_corner_table_follows_the_configuration():
    text = document({("gain", "ff_hot_lowv"): 12.5}, BOUNDS, CROSSINGS, "make crossings")
    assert "| ff_hot_lowv | ff | 1.08 V | 85 C | bcs |" in text
    assert "| row | limit | ss_cold_rlow | ff_hot_lowv | ff_cold_rhigh |" in text


def test_project_crossings_read(tmp_path):
    names = [corner["name"] for corner in corners(Path(__file__).resolve().parent.parent)]
    assert names == ["ss_cold_rlow", "ss_hot_rlow", "ff_cold_rhigh", "ff_hot_rhigh", "ff_hot_lowv"]
    with pytest.raises(ValueError):
        corners(tmp_path)
