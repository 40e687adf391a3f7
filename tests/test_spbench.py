import re

import numpy as np
import pytest

from peaknull import spbench
from peaknull.rf import noise_figure_db
from peaknull.spice import read_wrdata, run


def figures(rho, k=2.0, delta=0.5, nf=3.0, s21=14.0, s21_nopad=13.8):
    return {"s21_min_db": s21, "s21_nopad_min_db": s21_nopad, "s11_max_db": -12.0, "nf_max_db": nf,
            "nf_4g_db": nf - 0.5, "k_min": k, "delta_max": delta, "rho": complex(rho)}


def per_code(rhos, **columns):
    return {code: figures(rho, **{name: values[code] for name, values in columns.items()})
            for code, rho in enumerate(rhos)}


# CODE PICK
def test_pick_follows_balance_not_noise():
    rhos = [0.70, 0.80, 0.90, 0.97, 1.08, 1.15, 1.20, 1.30]
    noise = [3.6, 3.5, 3.4, 3.3, 3.2, 3.1, 3.0, 2.9]
    result = spbench.summary(per_code(rhos, nf=noise))
    assert result["code"] == 3
    assert result["nf_max_db"] == pytest.approx(3.3)
    assert result["nf_untrimmed_max_db"] == pytest.approx(3.2)
    assert result["rho_mag"] == pytest.approx(0.97)
    assert result["balance"] == pytest.approx(0.03)
    assert result["residue"] == pytest.approx(0.03)


def test_pick_in_reverse_order():
    rhos = [1.30, 1.20, 1.15, 1.08, 0.97, 0.90, 0.80, 0.70]
    assert spbench.summary(per_code(rhos))["code"] == 4


def test_pick_by_magnitude_not_complex_residue():
    # |1 - rho| is least at code 1, |rho| nearest 1 at code 0.
    rhos = [0.9 - 0.4j, 0.95 - 0.05j, 1.0 - 0.3j, 1.2, 1.3, 1.4, 1.5, 1.6]
    result = spbench.summary(per_code(rhos))
    assert result["code"] == 0
    assert result["rho_mag"] == pytest.approx(abs(0.9 - 0.4j))
    assert result["rho_deg"] == pytest.approx(-23.962, abs=1e-3)
    assert result["residue"] == pytest.approx(abs(0.1 + 0.4j))


def test_balance_above_and_below_one_alike():
    # 1.04 and 0.96 sit equally far from 1; the tie goes to the code nearer 4.
    rhos = [0.5, 0.6, 0.7, 1.04, 1.2, 0.96, 1.3, 1.4]
    assert spbench.summary(per_code(rhos))["code"] == 3


# WORST OVER CODES
@pytest.mark.parametrize("order", [1, -1])
def test_k_and_delta_worst_over_all_codes(order):
    k = [3.0, 2.5, 2.0, 1.5, 1.2, 1.8, 2.2, 2.9][::order]
    delta = [0.1, 0.2, 0.3, 0.9, 0.4, 0.5, 0.6, 0.7][::order]
    result = spbench.summary(per_code([1.0] * 8, k=k, delta=delta))
    assert result["k_min"] == pytest.approx(1.2)
    assert result["delta_max"] == pytest.approx(0.9)


# PADS
@pytest.mark.parametrize("with_pads, without, worst", [(12.4, 11.7, 11.7), (11.6, 12.3, 11.6)])
def test_s21_worse_of_the_two_pads(with_pads, without, worst):
    table = per_code([1.0] * 8, s21=[14.0] * 8, s21_nopad=[14.5] * 8)
    table[4]["s21_min_db"], table[4]["s21_nopad_min_db"] = with_pads, without
    result = spbench.summary(table, 4)
    assert result["s21_min_db"] == pytest.approx(with_pads)
    assert result["s21_nopad_min_db"] == pytest.approx(without)
    assert result["s21_pads_min_db"] == pytest.approx(worst)


def band_file(path, s21_db):
    """A band file as wrdata writes it, flat S21 of s21_db from 2 to 6 GHz, zero elsewhere."""
    names = " ".join(f"{name} {name}" for name in spbench.SPARAMS)
    gain = 10 ** (s21_db / 20)
    rows = [f"{frequency:.6e} 0 0 {gain} 0 0 0 0 0" for frequency in np.linspace(2e9, 6e9, 5)]
    path.write_text("\n".join([f"frequency {names}", *rows]) + "\n")


def test_bare_pad_band_missing_fails(tmp_path):
    band_file(tmp_path / "band_0.txt", 14.0)
    with pytest.raises(ValueError, match="band_nopad_0"):
        spbench.code_figures(tmp_path, 0)


def test_bare_pad_band_garbled_fails(tmp_path):
    band_file(tmp_path / "band_0.txt", 14.0)
    (tmp_path / "band_nopad_0.txt").write_text("frequency s_1_1 s_1_1\n2e9 zero 0\n")
    with pytest.raises(ValueError, match="band_nopad_0"):
        spbench.code_figures(tmp_path, 0)


# DECK
def test_pads_off_only_for_the_bare_band():
    hg = spbench.deck("hg", "h.spice", "n.spice", 27.0)
    control = hg[hg.index(".control"):]
    assert re.search(r"^cpadin rfin 0 \{cpad\}$", hg, re.M)
    assert re.search(r"^cpadout rfout 0 \{cpad\}$", hg, re.M)
    for code in range(8):
        block = control[control.index(f"wrdata stability_{code}.txt"):]
        block = block[:block.index(f"wrdata noise_{code}.txt")]
        before, after = block.split(f"wrdata band_nopad_{code}.txt")
        assert before.rstrip().splitlines()[-3:-1] == ["alterparam cpad=0", "reset"]
        assert f"wrdata band_{code}.txt" in before
        assert "wrdata test_" not in before
        assert after.index("alterparam cpad=100f") < after.index(f"wrdata test_{code}.txt")


def test_source_held_at_290_kelvin():
    hot = spbench.deck("hg", "h.spice", "n.spice", 85.0)
    cold = spbench.deck("lp", "h.spice", "n.spice", -20.0)
    assert re.search(r"^rsource .* dtemp=-68\.1500$", hot, re.M)
    assert re.search(r"^rsource .* dtemp=36\.8500$", cold, re.M)
    assert re.search(r"^rload .* noisy=0$", hot, re.M)


def test_deck_visits_every_code_and_mode_level():
    hg = spbench.deck("hg", "h.spice", "n.spice", 27.0)
    lp = spbench.deck("lp", "h.spice", "n.spice", 27.0)
    for code in range(8):
        assert f"wrdata noise_{code}.txt" in hg
    assert "vmode nmode 0 {1*vdd}" in hg
    assert "vmode nmode 0 {0*vdd}" in lp


# MISSING INPUT
def test_missing_output_fails(tmp_path):
    with pytest.raises(ValueError):
        spbench.code_figures(tmp_path, 0)


# PORTS ON A KNOWN TWO-PORT
# The bench's own source and load, in their noise setting, around a matched 3 dB pad.
PAD = """* pad between the bench ports
.param zport=1m rseries=50 ain=1
.temp {celsius}
{ports}
r1 rfin mid 8.578643763
r2 mid 0 141.4213562
r3 mid rfout 8.578643763
.control
set wr_singlescale
set wr_vecnames
noise v(rfout) vin lin 5 2G 6G
setplot previous
wrdata pad_noise.txt inoise_spectrum
.endc
.end
"""


@pytest.mark.parametrize("celsius, expected_db", [(85.0, 3.49), (-20.0, 2.73)])
def test_bench_ports_read_a_pad(spice_folder, celsius, expected_db):
    deck = spice_folder / "pad.sp"
    deck.write_text(PAD.format(celsius=celsius, ports="\n".join(spbench.ports(celsius))))
    run(deck, spice_folder, 1)
    spectrum = read_wrdata(spice_folder / "pad_noise.txt", ["inoise_spectrum"])
    nf = noise_figure_db(spectrum["inoise_spectrum"])
    assert np.all(np.abs(nf - expected_db) <= 0.01)


def test_end_codes_reported_beside_the_pick():
    table = per_code([0.70, 0.80, 0.90, 0.97, 1.08, 1.15, 1.20, 1.30], nf=[3.6, 3.5, 3.4, 3.3, 3.2, 3.1, 3.0, 2.9])
    table[0]["s21_min_db"], table[7]["s21_min_db"] = 12.5, 15.5
    result = spbench.summary(table)
    assert result["s21_min_db_code0"] == pytest.approx(12.5)
    assert result["s21_min_db_code7"] == pytest.approx(15.5)
    assert result["nf_max_db_code0"] == pytest.approx(3.6)
    assert result["nf_max_db_code7"] == pytest.approx(2.9)


# MODEL'S PICK
@pytest.mark.parametrize("model_code", [5, 1])
def test_figures_at_the_model_code_with_the_search_beside(model_code):
    rhos = [0.70, 0.80, 0.90, 0.97, 1.08, 1.15, 1.20, 1.30]
    noise = [3.6, 3.5, 3.4, 3.3, 3.2, 3.1, 3.0, 2.9]
    result = spbench.summary(per_code(rhos, nf=noise), model_code)
    assert result["code"] == model_code
    assert result["search_code"] == 3
    assert result["nf_max_db"] == pytest.approx(noise[model_code])
    assert result["rho_mag"] == pytest.approx(rhos[model_code])


def test_model_code_not_simulated_fails():
    with pytest.raises(ValueError, match="not simulated"):
        spbench.summary(per_code([1.0] * 8), 9)
