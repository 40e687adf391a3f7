from pathlib import Path

import numpy as np
import pytest

from peaknull.spice import log_counts, read_wrdata, run

CASES = Path(__file__).parent / "cases"
CORNER_HZ = 1e9


@pytest.fixture
def layout_files(spice_folder):
    run(CASES / "wrdata_layout.sp", spice_folder, 1)
    return spice_folder


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# NGSPICE LAYOUTS
def test_complex_and_real_columns_of_ac(layout_files):
    data = read_wrdata(layout_files / "layout_ac.txt", ["v(out)", "mag(v(out))", "v(in)"])

    frequency = data["frequency"]
    np.testing.assert_allclose(frequency, [1e9, 2e9, 3e9], rtol=1e-8)
    expected = 1.0 / (1.0 + 1j * frequency / CORNER_HZ)
    assert np.iscomplexobj(data["v(out)"])
    assert not np.iscomplexobj(data["mag(v(out))"])
    np.testing.assert_allclose(data["v(out)"], expected, rtol=1e-7)
    np.testing.assert_allclose(data["mag(v(out))"], np.abs(expected), rtol=1e-7)
    np.testing.assert_allclose(data["v(in)"], 1.0, rtol=1e-9)


def test_names_match_without_case(layout_files):
    data = read_wrdata(layout_files / "layout_ac.txt", ["V(OUT)", "MAG(V(OUT))", "V(IN)"])
    assert set(data) == {"frequency", "V(OUT)", "MAG(V(OUT))", "V(IN)"}


def test_real_columns_of_tran(layout_files):
    data = read_wrdata(layout_files / "layout_tran.txt", ["v(out)", "v(in)"])

    time = data["time"]
    assert time[0] == 0.0 and time[-1] == pytest.approx(2e-9, rel=1e-9)
    assert np.all(np.diff(time) > 0)
    np.testing.assert_allclose(data["v(in)"], 0.5 * np.sin(2 * np.pi * 1e9 * time), atol=1e-6)


def test_noise_spectra(layout_files):
    data = read_wrdata(layout_files / "layout_noise.txt", ["inoise_spectrum", "onoise_spectrum"])

    # 50 ohm seen at the input, low pass to the output
    thermal = np.sqrt(4 * 1.380649e-23 * 300.15 * 50.0)
    np.testing.assert_allclose(data["inoise_spectrum"], thermal, rtol=1e-5)
    gain = np.abs(1.0 / (1.0 + 1j * data["frequency"] / CORNER_HZ))
    np.testing.assert_allclose(data["onoise_spectrum"], thermal * gain, rtol=1e-5)


@pytest.mark.parametrize("names", [
    ["v(out)", "v(in)"],                 # column left over
    ["v(in)", "v(out)", "mag(v(out))"],  # wrong order
    ["v(out)", "mag(v(out))", "v(in)", "v(extra)"],
    ["frequency", "v(out)", "mag(v(out))", "v(in)"],
    [],
    ["v(out)", "v(out)"],
    ["v(out) v(in)"],
])
def test_names_that_do_not_fit_raise(layout_files, names):
    with pytest.raises(ValueError):
        read_wrdata(layout_files / "layout_ac.txt", names)


# GARBLED FILES
HEADER = " time            v(out)          v(in)\n"
ROW = " 1.00000000e-12  2.00000000e-01  3.00000000e-01\n"


def test_written_file_reads(tmp_path):
    data = read_wrdata(write(tmp_path, "good.txt", HEADER + ROW + ROW + "\n\n"), ["v(out)", "v(in)"])
    np.testing.assert_allclose(data["time"], [1e-12, 1e-12])
    np.testing.assert_allclose(data["v(out)"], [0.2, 0.2])
    np.testing.assert_allclose(data["v(in)"], [0.3, 0.3])


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    HEADER,
    ROW + ROW,                                           # no header
    " time            v(out)          time            v(in)\n"
    " 1e-12 0.2 1e-12 0.3\n",                            # no wr_singlescale
    HEADER + ROW + " 2.00000000e-12  2.00000000e-01\n",  # short row
    HEADER + ROW + " 2e-12  0.2  0.3  0.4\n",            # long row
    HEADER + ROW + " 2e-12  0.2  abc\n",
    HEADER + ROW + " 2e-12  0.2  nan\n",
    HEADER + ROW + " 2e-12  0.2  inf\n",
    HEADER + ROW + "\n" + ROW,                           # blank line inside
    HEADER + "\x00\x01garbage\n",
])
def test_garbled_file_raises(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, "bad.txt", text), ["v(out)", "v(in)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])


# RUN
def test_run_returns_log(spice_folder):
    log = run(CASES / "resistor_noise.sp", spice_folder, 1)
    assert "single resistor thermal noise" in log
    assert (spice_folder / "resistor_noise.txt").is_file()


@pytest.mark.parametrize("body", [
    "X1 a 0 nosuchcell\n.control\nop\n.endc\n",
    ".lib /nonexistent/models.lib mos_tt\n.control\nop\n.endc\n",
    ".control\nop\necho doAnalyses: TRAN:  Timestep too small\n.endc\n",
    ".control\nop\necho run simulation(s) aborted\n.endc\n",
    ".control\nop\nprint v(nosuchnode)\n.endc\n",
    ".control\nop\nwrdata /nonexistent/folder/out.txt v(a)\n.endc\n",
    ".tran 10p 1n\n.meas tran late when v(a)=5 cross=1\n",
    ".control\nop\nquit 3\n.endc\n",
])
def test_failed_run_raises(spice_folder, body):
    deck = write(spice_folder, "broken.sp",
                 "failing deck\nV1 a 0 sin(0 1 1e9)\nR1 a 0 1k\n" + body + ".end\n")
    with pytest.raises(RuntimeError):
        run(deck, spice_folder, 1)


def test_run_time_limit(spice_folder):
    deck = write(spice_folder, "slow.sp",
                 "endless transient\nV1 a 0 sin(0 1 1e9)\nR1 a b 1k\nC1 b 0 1p\n"
                 ".control\ntran 1f 1m\n.endc\n.end\n")
    with pytest.raises(RuntimeError, match="stopped"):
        run(deck, spice_folder, 0.01)


def test_missing_deck_raises(spice_folder):
    with pytest.raises(RuntimeError):
        run(spice_folder / "absent.sp", spice_folder, 1)


# LOG COUNTS
def test_log_counts_gmin_and_warnings():
    log = ("Note: Starting dynamic gmin stepping\nTrying gmin =   1.0E-03 Note: One successful gmin step\n"
           "Warning: vmax exceeded\nWARNING: another\ncircuit: plain line\n")
    assert log_counts(log) == {"log_gmin_lines": 2, "log_warning_lines": 2}


def test_log_counts_of_clean_log_are_zero():
    assert log_counts("Circuit: deck\nDone\n") == {"log_gmin_lines": 0, "log_warning_lines": 0}
