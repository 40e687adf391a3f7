import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from peaknull import plots, runs, spbench

CASE = Path(__file__).resolve().parent / "cases" / "signoff_run"
FREQUENCIES = np.linspace(2e9, 6e9, 5)
PICTURES = ("sparameters.png", "noise_figure.png", "noise_code.png")


def write_band(path):
    lines = ["frequency " + " ".join(f"{name} {name}" for name in spbench.SPARAMS)]
    for frequency in FREQUENCIES:
        lines.append(f"{frequency:.6e} 0.2 0 5 0 0.001 0 0.3 0")
    path.write_text("\n".join(lines) + "\n")


def write_noise(path, factors):
    """Input noise that gives noise factor factors[i] at FREQUENCIES[i] with a 50 ohm source."""
    density = np.sqrt(4 * BOLTZMANN * 290 * 50 * np.asarray(factors))
    lines = ["frequency inoise_spectrum"]
    lines += [f"{frequency:.6e} {value:.10e}" for frequency, value in zip(FREQUENCIES, density)]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def run(tmp_path):
    """Every corner of both modes reporting code 5, with a noise factor of 2 falling to 4 at 6 GHz."""
    folder = tmp_path / "peak_null"
    shutil.copytree(CASE, folder)
    log = CASE / "spec" / "hg" / "tt" / "command.log"
    for mode in runs.MODES:
        for corner in runs.CORNERS:
            place = folder / "spec" / mode / corner
            place.mkdir(parents=True, exist_ok=True)
            shutil.copy(log, place / "command.log")
            for code in spbench.CODES:
                write_band(place / f"band_{code}.txt")
                write_noise(place / f"noise_{code}.txt", [2, 2, 2, 2, 4])
    return folder


def test_code_sweep_known_answer(run):
    at_test, worst = plots.code_sweep(run / "spec" / "lp" / "ss_hot")
    assert at_test == pytest.approx([10 * np.log10(2)] * 8, abs=1e-6)
    assert worst == pytest.approx([10 * np.log10(4)] * 8, abs=1e-6)


def test_pictures_drawn(run, tmp_path):
    out = tmp_path / "doc"
    out.mkdir()
    plots.main([str(run), "--out", str(out)])
    for name in PICTURES:
        assert 0 < (out / name).stat().st_size < 120_000


def test_missing_corner_fails(run, tmp_path):
    shutil.rmtree(run / "spec" / "hg" / "ff_hot")
    out = tmp_path / "doc"
    out.mkdir()
    with pytest.raises(SystemExit, match="hg at ff_hot"):
        plots.main([str(run), "--out", str(out)])
    assert not any(out.iterdir())


def test_garbled_noise_fails(run, tmp_path):
    (run / "spec" / "lp" / "tt" / "noise_3.txt").write_text("frequency inoise_spectrum\n2e9 none\n")
    with pytest.raises(SystemExit, match="noise_3.txt"):
        plots.main([str(run), "--out", str(tmp_path)])


def test_missing_code_line_fails(run, tmp_path):
    log = run / "spec" / "hg" / "tt" / "command.log"
    log.write_text(log.read_text().replace("\ncode = 5\n", "\n"))
    with pytest.raises(SystemExit, match="code = "):
        plots.main([str(run), "--out", str(tmp_path)])
