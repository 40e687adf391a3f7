import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from peaknull.rf import noise_figure_db
from peaknull.spice import read_wrdata, run

CASES = Path(__file__).parent / "cases"


def pad_deck_at(celsius):
    text = (CASES / "pad_3db.sp").read_text()
    text, temp_lines = re.subn(r"^\.temp\s+\S+$", f".temp {celsius}", text, flags=re.M)
    text, dtemp_values = re.subn(r"dtemp=\S+", f"dtemp={16.85 - celsius:.6f}", text)
    assert temp_lines == 1 and dtemp_values == 1, "pad deck lost its .temp or dtemp"
    return text


def pad_noise_figure(folder, celsius):
    deck = folder / "pad_3db.sp"
    deck.write_text(pad_deck_at(celsius))
    run(deck, folder, 1)
    spectrum = read_wrdata(folder / "pad_noise.txt", ["inoise_spectrum", "onoise_spectrum"])
    assert spectrum["frequency"].size == 11
    return noise_figure_db(spectrum["inoise_spectrum"])


@pytest.mark.parametrize("celsius, expected_db", [(85, 3.49), (-20, 2.73)])
def test_pad_noise_figure_at_corner_temperatures(spice_folder, celsius, expected_db):
    nf = pad_noise_figure(spice_folder, celsius)

    # loss of 2 with the pad at T gives F = 1 + T / 290
    exact = 10.0 * math.log10(1.0 + (celsius + 273.15) / 290.0)
    assert np.all(np.abs(nf - expected_db) <= 0.01)
    assert np.all(np.abs(nf - exact) <= 1e-3)


def test_pad_noise_figure_tracks_temperature(spice_folder):
    hot = pad_noise_figure(spice_folder, 85)
    cold = pad_noise_figure(spice_folder, -20)
    assert np.all(hot - cold > 0.7)


def test_resistor_noise_is_4ktr(spice_folder):
    deck = CASES / "resistor_noise.sp"
    run(deck, spice_folder, 1)
    spectrum = read_wrdata(spice_folder / "resistor_noise.txt", ["onoise_spectrum"])

    expected = 4.0 * BOLTZMANN * 300.15 * 1e3
    assert spectrum["frequency"].size == 21
    np.testing.assert_allclose(spectrum["onoise_spectrum"] ** 2, expected, rtol=1e-5)


# NOISE FIGURE INPUTS
def test_noise_figure_of_source_alone_is_zero_db():
    density = math.sqrt(4.0 * BOLTZMANN * 290.0 * 50.0)
    assert noise_figure_db(density) == pytest.approx(0.0, abs=1e-9)
    assert noise_figure_db(math.sqrt(2.0) * density) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_noise_figure_uses_rs_and_t0():
    density = math.sqrt(4.0 * BOLTZMANN * 290.0 * 100.0)
    assert noise_figure_db(density, rs=100.0) == pytest.approx(0.0, abs=1e-9)
    assert noise_figure_db(density, rs=50.0) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert noise_figure_db(density, rs=50.0, t0=580.0) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bad", [[], [1e-9, 0.0], [1e-9, -1e-9], [1e-9, float("nan")],
                                 [1e-9, float("inf")], [1e-9 + 1e-12j]])
def test_noise_figure_rejects_bad_density(bad):
    with pytest.raises(ValueError):
        noise_figure_db(bad)


def test_noise_figure_below_source_noise_raises():
    density = math.sqrt(4.0 * BOLTZMANN * 250.0 * 50.0)
    with pytest.raises(ValueError):
        noise_figure_db(density)
