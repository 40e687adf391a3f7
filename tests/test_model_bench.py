import math

import numpy as np
import pytest

from peaknull import model_bench, rf


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_and_steps_over_both_modes(order):
    modes = [("hg", {"nf_4g_error_db": 0.06, "rho_step_min": 0.012}),
             ("lp", {"nf_4g_error_db": 0.02, "rho_step_min": -0.010})][::order]
    error, rising = model_bench.verdict(dict(modes))
    assert error == pytest.approx(0.06)
    assert rising == 0


def test_rising_in_both_modes():
    error, rising = model_bench.verdict({"hg": {"nf_4g_error_db": 0.03, "rho_step_min": 0.01},
                                         "lp": {"nf_4g_error_db": 0.01, "rho_step_min": 0.009}})
    assert (error, rising) == (pytest.approx(0.03), 1)


@pytest.mark.parametrize("results", [{}, {"hg": {"nf_4g_error_db": math.nan, "rho_step_min": 0.01}}])
def test_missing_or_garbled_figures_fail(results):
    with pytest.raises(ValueError):
        model_bench.verdict(results)


def test_transistor_figures_at_a_code(tmp_path):
    frequency = np.linspace(2e9, 6e9, 5)
    s21 = np.array([4.0, 5.0, 6.0, 7.0, 8.0])
    lines = ["frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2"]
    lines += [f"{f:g} 0 0 {g:g} 0 0 0 0 0" for f, g in zip(frequency, s21)]
    (tmp_path / "band_3.txt").write_text("\n".join(lines) + "\n")
    # a noise factor of 2 at 4 GHz: inoise is sqrt(4 k T0 R) times sqrt(2)
    density = math.sqrt(4 * 1.380649e-23 * 290 * 50 * 2)
    (tmp_path / "noise_3.txt").write_text("frequency inoise_spectrum\n" + "".join(
        f"{f:g} {density:.6e}\n" for f in frequency))
    gains, nf = model_bench.transistors(tmp_path, 3)
    assert gains == pytest.approx([rf.db20(4.0), rf.db20(6.0), rf.db20(8.0)])
    assert nf == pytest.approx(10 * math.log10(2), abs=1e-3)


def test_missing_transistor_file_fails(tmp_path):
    with pytest.raises(ValueError):
        model_bench.transistors(tmp_path, 3)
