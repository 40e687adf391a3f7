import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from peaknull.spice import run
from peaknull.tone import amplitude_dbm, iip3_dbm, two_tone

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
F1 = 4e9
F2 = 4.08e9
SETTLE = 5e-9
STEP = 1e-12
A1 = 10.0
A3 = -2.0
TEXTBOOK_IIP3_DBM = amplitude_dbm(math.sqrt(4.0 / 3.0 * abs(A1 / A3)))  # 18.24 dBm


def tone_amplitude(pin_dbm):
    return math.sqrt(2 * 50.0 * 1e-3 * 10 ** (pin_dbm / 10))


def cubic_output(time, amplitude, f1=F1, f2=F2):
    x = amplitude * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time + 0.7))
    return 0.45 + A1 * x + A3 * x**3


def measured_iip3(amplitudes, pin_dbm):
    fund = [amplitude_dbm(amplitudes["f1"]), amplitude_dbm(amplitudes["f2"])]
    im3 = [amplitude_dbm(amplitudes["2f1-f2"]), amplitude_dbm(amplitudes["2f2-f1"])]
    return iip3_dbm(pin_dbm, fund, im3)


def uniform_time(periods):
    return np.arange(0.0, SETTLE + periods / abs(F2 - F1) + STEP / 2, STEP)


def write_trace(path, time, v):
    lines = [f" {'time':<15} {'v(rfout)':<15}"]
    lines += [f" {t:.8e} {value: .8e}" for t, value in zip(time, v)]
    path.write_text("\n".join(lines) + "\n")
    return path


# TWO TONE
def test_cubic_coherent_record():
    amplitude = tone_amplitude(-30.0)
    time = uniform_time(1)
    amplitudes = two_tone(time, cubic_output(time, amplitude), F1, F2, SETTLE)

    fundamental = A1 * amplitude + 9.0 / 4.0 * A3 * amplitude**3
    product = 3.0 / 4.0 * abs(A3) * amplitude**3
    for name in ("f1", "f2"):
        assert amplitudes[name] == pytest.approx(fundamental, rel=1e-6)
    for name in ("2f1-f2", "2f2-f1"):
        assert amplitudes[name] == pytest.approx(product, rel=1e-4)
    assert measured_iip3(amplitudes, -30.0) == pytest.approx(TEXTBOOK_IIP3_DBM, abs=0.2)


def test_cubic_incoherent_record_is_windowed():
    # f1 / (f2 - f1) = 50.16, no whole cycles in any record
    f1, f2 = 4.013e9, 4.093e9
    amplitude = tone_amplitude(-10.0)
    time = uniform_time(8)
    amplitudes = two_tone(time, cubic_output(time, amplitude, f1, f2), f1, f2, SETTLE)

    product = 3.0 / 4.0 * abs(A3) * amplitude**3
    assert amplitudes["2f1-f2"] == pytest.approx(product, rel=1e-3)
    assert amplitudes["2f2-f1"] == pytest.approx(product, rel=1e-3)
    assert measured_iip3(amplitudes, -10.0) == pytest.approx(TEXTBOOK_IIP3_DBM, abs=0.2)


def test_non_uniform_grid_is_resampled():
    generator = np.random.default_rng(11)
    steps = STEP * generator.uniform(0.2, 0.5, size=100000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= SETTLE + 2 / abs(F2 - F1)]
    amplitude = tone_amplitude(-10.0)
    amplitudes = two_tone(time, cubic_output(time, amplitude), F1, F2, SETTLE)

    product = 3.0 / 4.0 * abs(A3) * amplitude**3
    assert amplitudes["2f1-f2"] == pytest.approx(product, rel=1e-3)
    assert measured_iip3(amplitudes, -10.0) == pytest.approx(TEXTBOOK_IIP3_DBM, abs=0.2)


def test_coarse_resampled_grid_raises():
    # 2 ps steps with one short step, as ngspice writes after a breakpoint.
    # Linear resampling then moves the IM3 products by more than 0.1 dB.
    time = np.concatenate([np.arange(0.0, 9e-9, 2e-12), 9e-9 - 0.56e-12 + np.arange(0.0, 8.6e-9, 2e-12)])
    v = cubic_output(time, tone_amplitude(-10.0))
    with pytest.raises(ValueError, match="too coarse"):
        two_tone(time, v, F1, F2, SETTLE)


@pytest.mark.parametrize("f1, f2", [(F1, F2), (F2, F1)])
def test_each_product_has_its_own_key(f1, f2):
    time = uniform_time(1)
    levels = {"f1": 0.1, "f2": 0.2, "2f1-f2": 0.001, "2f2-f1": 0.003}
    places = {"f1": f1, "f2": f2, "2f1-f2": 2 * f1 - f2, "2f2-f1": 2 * f2 - f1}
    v = sum(levels[name] * np.sin(2 * np.pi * places[name] * time) for name in levels)
    amplitudes = two_tone(time, v, f1, f2, SETTLE)
    for name, level in levels.items():
        assert amplitudes[name] == pytest.approx(level, rel=1e-6)


def test_trace_before_settle_is_ignored():
    amplitude = tone_amplitude(-30.0)
    time = uniform_time(1)
    v = cubic_output(time, amplitude)
    clean = two_tone(time, v, F1, F2, SETTLE)
    v[time < SETTLE - 10 * STEP] = 5.0 * np.cos(2 * np.pi * 3.96e9 * time[time < SETTLE - 10 * STEP])
    disturbed = two_tone(time, v, F1, F2, SETTLE)
    for name in clean:
        assert disturbed[name] == pytest.approx(clean[name], rel=1e-9)


def bad_case(change):
    time = uniform_time(1)
    case = {"time": time, "v": cubic_output(time, 0.01), "f1": F1, "f2": F2, "settle": SETTLE}
    case.update(change(case))
    return case


@pytest.mark.parametrize("change", [
    lambda case: {"v": np.where(case["time"] > 1e-8, np.nan, case["v"])},
    lambda case: {"time": case["time"][::-1].copy()},
    lambda case: {"v": case["v"][:-1]},
    lambda case: {"f2": F1},
    lambda case: {"f2": -F2},
    lambda case: {"f2": 3 * F1},
    lambda case: {"settle": 10e-9},                       # under one period left
    lambda case: {"f1": 4.013e9, "f2": 4.093e9},          # incoherent and short
    lambda case: {"time": case["time"][::40], "v": case["v"][::40]},  # 25 GHz sampling
    lambda case: {"f1": None},
])
def test_two_tone_bad_input_raises(change):
    case = bad_case(change)
    with pytest.raises(ValueError):
        two_tone(case["time"], case["v"], case["f1"], case["f2"], case["settle"])


# IIP3
def test_amplitude_dbm_into_50_ohm():
    assert amplitude_dbm(1.0) == pytest.approx(10.0, abs=1e-12)
    assert amplitude_dbm(tone_amplitude(-30.0)) == pytest.approx(-30.0, abs=1e-12)


def test_iip3_uses_worst_side_in_both_orders():
    assert iip3_dbm(-30.0, [-10.0, -11.0], [-80.0, -75.0]) == pytest.approx(2.0)
    assert iip3_dbm(-30.0, [-11.0, -10.0], [-75.0, -80.0]) == pytest.approx(2.0)
    assert iip3_dbm(-30.0, -10.0, -80.0) == pytest.approx(5.0)


@pytest.mark.parametrize("arguments", [(math.nan, -10.0, -80.0), (-30.0, [-10.0, math.inf], -80.0),
                                       (-30.0, -10.0, -math.inf), (-30.0, [], -80.0),
                                       (-30.0, [-10, -11, -12], -80.0), ("x", -10.0, -80.0)])
def test_iip3_bad_input_raises(arguments):
    with pytest.raises(ValueError):
        iip3_dbm(*arguments)


# COMMAND LINE
def run_tone(path, pin_dbm=-30):
    command = [sys.executable, "-m", "peaknull.tone", str(path), "--f1", "4e9", "--f2", "4.08e9",
               "--pin-dbm", str(pin_dbm), "--settle", "5e-9"]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_line_prints_three_lines(tmp_path):
    time = uniform_time(1)
    path = write_trace(tmp_path / "two_tone.txt", time, cubic_output(time, tone_amplitude(-30.0)))
    result = run_tone(path)

    assert result.returncode == 0, result.stderr
    values = printed_values(result.stdout)
    assert values[0] == pytest.approx(TEXTBOOK_IIP3_DBM, abs=0.2)
    assert values[1] == pytest.approx(amplitude_dbm(0.1), abs=0.01)
    assert values[2] == pytest.approx(amplitude_dbm(1.5e-6), abs=0.01)


def printed_values(stdout):
    lines = stdout.splitlines()
    assert len(lines) == 3
    pattern = r"^{} = (-?\d+\.\d+)$"
    return [float(re.match(pattern.format(name), line).group(1))
            for name, line in zip(("iip3_dbm", "fund_dbm", "im3_dbm"), lines)]


def test_command_line_on_ngspice_transient(spice_folder):
    run(CASES / "two_tone_cubic.sp", spice_folder, 1)
    result = run_tone(spice_folder / "two_tone.txt", pin_dbm=-10)

    assert result.returncode == 0, result.stderr
    iip3, fund, im3 = printed_values(result.stdout)
    assert iip3 == pytest.approx(TEXTBOOK_IIP3_DBM, abs=0.2)
    assert fund == pytest.approx(amplitude_dbm(1.0 - 9.0 / 4.0 * 2.0 * 1e-3), abs=0.01)
    assert im3 == pytest.approx(amplitude_dbm(3.0 / 4.0 * 2.0 * 1e-3), abs=0.05)


@pytest.mark.parametrize("text", [
    "",
    " time            v(rfout)\n 0.0e+00 1.0e-01\n 1.0e-12 garbage\n",
    " time            v(out)\n 0.0e+00 1.0e-01\n 1.0e-12 1.0e-01\n",
    " frequency       v(rfout)\n 1.0e+09 1.0e-01\n 2.0e+09 1.0e-01\n",
    " time            v(rfout)\n 0.0e+00 1.0e-01\n 1.0e-12 1.0e-01\n",  # far too short
])
def test_command_line_bad_file_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    result = run_tone(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_line_missing_file_fails(tmp_path):
    result = run_tone(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_line_missing_option_fails(tmp_path):
    command = [sys.executable, "-m", "peaknull.tone", str(tmp_path / "absent.txt"), "--f1", "4e9"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
