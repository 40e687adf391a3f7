import numpy as np
import pytest
import skrf

from peaknull import spbench, touchstone
from peaknull.spice import run

# A matched 3 dB pad at 290 K has F = 1/Ga. With S11 = S22 = 0 and |S21|^2 = 1/2,
# Ga = (1 - |Gs|^2) / (2 - |Gs|^2 / 2), so F = 2 + 1.5 |Gs|^2 / (1 - |Gs|^2):
# Fmin = 2 at Gopt = 0, and 4 Rn / 50 = 1.5, so Rn = 18.75 ohm.
PAD_S21 = 1 / np.sqrt(2)
PAD_FMIN_DB = 10 * np.log10(2)
PAD_RN = 18.75


def pad_network(frequency):
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = PAD_S21
    ones = np.ones(frequency.size)
    return s, PAD_FMIN_DB * ones, 0 * ones + 0j, PAD_RN * ones


# WRITER
def test_pad_reads_back_exactly(tmp_path):
    frequency = np.array([2e9, 4e9, 6e9])
    s, nfmin_db, gamma_opt, rn = pad_network(frequency)
    path = touchstone.write(tmp_path / "pad.s2p", frequency, s, nfmin_db, gamma_opt, rn)

    network = skrf.Network(str(path))
    assert network.f == pytest.approx(frequency, rel=1e-12)
    assert np.allclose(network.s, s, rtol=0, atol=1e-12)
    assert np.all(network.z0 == 50)
    assert network.nfmin_db == pytest.approx(nfmin_db, rel=1e-12)
    assert np.allclose(network.g_opt, 0, atol=1e-12)
    assert network.rn == pytest.approx(PAD_RN, rel=1e-12)

    text = path.read_text()
    assert "# GHz S RI R 50.0" in text
    noise_rows = text.split("! Noise Data")[1].splitlines()[2:]
    assert [float(word) for word in noise_rows[1].split()] == pytest.approx(
        [4.0, PAD_FMIN_DB, 0.0, 0.0, PAD_RN / 50], abs=1e-12)


def test_general_values_read_back_exactly(tmp_path):
    rng = np.random.default_rng(7)
    frequency = np.linspace(0.1e9, 20e9, 200)
    s = rng.uniform(-1, 1, (200, 2, 2)) + 1j * rng.uniform(-1, 1, (200, 2, 2))
    nfmin_db = rng.uniform(0.5, 6, 200)
    gamma_opt = rng.uniform(0, 0.9, 200) * np.exp(1j * rng.uniform(-np.pi, np.pi, 200))
    rn = rng.uniform(5, 80, 200)
    path = touchstone.write(tmp_path / "part.s2p", frequency, s, nfmin_db, gamma_opt, rn,
                            comments=" two lines\n of comment")

    network = skrf.Network(str(path))
    assert network.f == pytest.approx(frequency, rel=1e-12)
    assert np.allclose(network.s, s, rtol=1e-12, atol=1e-14)
    assert network.nfmin_db == pytest.approx(nfmin_db, rel=1e-9)
    assert np.allclose(network.g_opt, gamma_opt, rtol=1e-9, atol=1e-12)
    assert network.rn == pytest.approx(rn, rel=1e-9)
    assert path.read_text().startswith("! two lines\n! of comment\n")


# NOISE FACTOR
@pytest.mark.parametrize("gamma_source", [0.5, 0.5j, -0.5])
def test_pad_from_a_mismatched_source(gamma_source):
    factor = touchstone.noise_factor(2.0, 0.0, PAD_RN, gamma_source)
    assert factor == pytest.approx(2.5, rel=1e-12)


def test_factor_against_admittance_form():
    fmin, gamma_opt, rn, gamma_source = 1.6, 0.4 * np.exp(0.7j), 30.0, 0.3 * np.exp(-2.1j)
    y_source = (1 - gamma_source) / (1 + gamma_source) / 50
    y_opt = (1 - gamma_opt) / (1 + gamma_opt) / 50
    expected = fmin + rn / y_source.real * abs(y_source - y_opt) ** 2
    assert touchstone.noise_factor(fmin, gamma_opt, rn, gamma_source) == pytest.approx(expected, rel=1e-12)
    assert touchstone.noise_factor(fmin, gamma_opt, rn) == pytest.approx(1.8167197, rel=1e-6)


# BAD INPUT
def test_missing_run_output_fails(tmp_path):
    with pytest.raises(ValueError):
        touchstone.results(tmp_path, 27.0)


def test_garbled_run_output_fails(tmp_path):
    names = " ".join(f"{name} {name}" for name in spbench.SPARAMS + touchstone.NOISE_VECTORS)
    (tmp_path / "sparameters.txt").write_text(f"frequency {names}\n1e9 " + "0.1 " * 13 + "x 0.1\n")
    (tmp_path / "noise.txt").write_text("frequency inoise_spectrum\n1e9 1e-9\n")
    with pytest.raises(ValueError):
        touchstone.results(tmp_path, 27.0)


@pytest.mark.parametrize("damage", ["nan", "grid", "shape", "suffix"])
def test_writer_refuses_bad_data(tmp_path, damage):
    frequency = np.array([2e9, 4e9, 6e9])
    s, nfmin_db, gamma_opt, rn = pad_network(frequency)
    path = tmp_path / "pad.s2p"
    if damage == "nan":
        rn[1] = np.nan
    elif damage == "grid":
        rn = rn[:2]
    elif damage == "shape":
        s = s[:, :1, :]
    else:
        path = tmp_path / "pad.s1p"
    with pytest.raises(ValueError):
        touchstone.write(path, frequency, s, nfmin_db, gamma_opt, rn)
    assert not path.exists()


@pytest.mark.parametrize("arguments", [(0.9, 0, 10), (2, 1.0, 10), (2, 0, -1), (2, 0, 10, 1.2)])
def test_factor_refuses_impossible_parameters(arguments):
    with pytest.raises(ValueError):
        touchstone.noise_factor(*arguments)


def test_code_out_of_range_fails():
    with pytest.raises(ValueError):
        touchstone.control(8)


# NGSPICE ON THE PAD
# The bench's ports and control block around the pad, away from 290 K.
PAD = """* pad between the bench ports
.param zport=50 rseries=1m ain=1 b0=0 b1=0 b2=0
.temp {celsius}
{ports}
r1 rfin mid 8.578643763
r2 mid 0 141.4213562
r3 mid rfout 8.578643763
{control}
.end
"""


@pytest.mark.parametrize("celsius", [85.0, -20.0])
def test_sp_noise_parameters_of_a_pad(spice_folder, celsius):
    deck = spice_folder / "pad.sp"
    deck.write_text(PAD.format(celsius=celsius, ports="\n".join(spbench.ports(celsius)),
                               control="\n".join(touchstone.control(4))))
    run(deck, spice_folder, 1)
    result = touchstone.results(spice_folder, celsius)

    ratio = (celsius + 273.15) / 290
    assert np.allclose(result["nfmin_db"], 10 * np.log10(1 + ratio), atol=0.002)
    assert np.allclose(result["rn"], PAD_RN * ratio, rtol=0.002)
    assert np.all(np.abs(result["gamma_opt"]) < 0.002)
    assert np.allclose(np.abs(result["s"][:, 1, 0]), PAD_S21, rtol=1e-4)

    path = touchstone.write(spice_folder / "pad.s2p", result["frequency"], result["s"],
                            result["nfmin_db"], result["gamma_opt"], result["rn"])
    figures = touchstone.checks(skrf.Network(str(path)), result["noise_frequency"], result["nf_db"])
    assert figures["nf50_error_db"] < 0.002
    assert figures["nfmin_margin_db"] >= -touchstone.MARGIN_TOLERANCE_DB


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="environment incomplete"):
        touchstone.main(["hg", "--code", "4"])
