import math

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from peaknull import model, probes

T0 = 290.0
F = 1e6                      # low enough that the pads and the open inductors drop out
SHORT = 1.0                  # farads: every coupling capacitor is a short at F
OPEN = 1.0                   # henries: every inductor is open at F


def device(drain, gate, source, gm, sid=0.0):
    return model.Device(drain=drain, gate=gate, source=source, gm=gm, gmb=0.0, gds=0.0, cgs=0.0, cgd=0.0,
                        cgb=0.0, cdb=0.0, csb=0.0, sid=sid, ids=1e-3)


def ideal(rl1=250.0, sid1=0.0, gm2=0.040):
    """The plan's amplifier with ideal parts: gm1 4 mS, A = gm2 RL2 = 4, RL1 250 ohm, equal weights."""
    currents = {code: 1e-3 * (21 + 2 * code) / 29 for code in range(8)}
    return model.Parameters(
        temp=16.85,
        devices={
            "m1": device("d1", "g1", "x", 0.004, sid1),
            "m2": device("d2", "g2", "gnd", gm2),
            "m3a": device("gnd", "g3a", "sum", 0.010),
            "m3b": device("sum", "g3", "gnd", 0.010),
            "m5": device("d5", "g5", "gnd", 0.030),
        },
        resistors={
            "rl1a": ("d1", "mid1", rl1 / 2), "rl1b": ("mid1", "ld1", rl1 / 2), "rpk1": ("npk1", "ld1", 1e-6),
            "rl2a": ("d2", "mid2", 50.0), "rl2b": ("mid2", "ld2", 50.0), "rpk2": ("npk2", "ld2", 1e-6),
            "rg1": ("g1", "gnd", 1e12), "rg2": ("g2", "gnd", 1e12), "rg3": ("g3", "gnd", 1e12),
            "rg3a": ("g3a", "gnd", 1e12), "rg5": ("g5", "gnd", 1e12), "rf": ("g5", "rf", 1e12),
            "rls": ("nls", "gnd", 1.0), "rpk5": ("npk5", "d5", 1.0),
        },
        capacitors={("g2", "x"): SHORT, ("d2", "g1"): SHORT, ("d1", "g3a"): SHORT, ("d2", "g3"): SHORT,
                    ("g5", "sum"): SHORT, ("d5", "rf"): SHORT, ("d5", "out"): SHORT},
        inductors={"ls": ("x", "nls", OPEN), "lpk1": ("gnd", "npk1", 1e-15), "lpk2": ("gnd", "npk2", 1e-15),
                   "lpk5": ("gnd", "npk5", OPEN)},
        trim_current=currents,
        gm_exponent=1.0,
    ).check()


# HAND-WORKED FIGURES
def test_input_conductance_is_boosted_by_one_plus_a():
    figures = model.design(ideal(), 4, F)
    assert figures["gain_a"] == pytest.approx(4.0, rel=1e-4)
    assert figures["conductance"] == pytest.approx(0.020, rel=1e-4)
    # matched: vx = vs / 2, so S11 = 0
    assert abs(model.response(ideal(), F, 4)["s"][0, 0]) < 1e-3


def test_rho_is_a_rs_w2_over_w1_rl1():
    # rho = 4 * 50 * 1 / (1 * 250) = 0.8, and its sign is that of the cancellation
    figures = model.design(ideal(rl1=250.0), 4, F)
    assert figures["rho_formula"] == pytest.approx(0.8, rel=1e-4)
    assert figures["rho"] == pytest.approx(0.8, rel=1e-3)
    assert model.design(ideal(rl1=200.0), 4, F)["rho"] == pytest.approx(1.0, rel=1e-3)


def test_s21_through_both_paths_and_the_buffer():
    # v1 = G RL1 vx = 2.5, v2 = -A vx = -2, vsum = v1 - v2 = 4.5, vout = -gm5 50 vsum = -6.75
    s21 = model.response(ideal(), F, 4)["s"][1, 0]
    assert s21 == pytest.approx(-13.5, rel=1e-3)


def test_m1_residue_noise_term():
    # A test current i across M1 gives vsum = -25 i, the source gives vsum = 4.5 per volt:
    # F_m1 = 625 sid1 / (4.5^2 * 4 k T0 * 50) = 0.002469 with sid1 = 4 k T0 gm1.
    sid1 = 4 * BOLTZMANN * T0 * 0.004
    terms = model.response(ideal(sid1=sid1), F, 4)["noise_terms"]
    assert terms["m1"] == pytest.approx(625 * 0.004 / (20.25 * 50), rel=1e-3)
    # fully cancelled at rho = 1
    assert model.response(ideal(rl1=200.0, sid1=sid1), F, 4)["noise_terms"]["m1"] < 1e-8


def test_noise_factor_is_one_plus_its_terms():
    solved = model.response(ideal(sid1=1e-22), F, 4)
    assert solved["noise_factor"] == pytest.approx(1 + sum(solved["noise_terms"].values()))
    assert solved["noise_terms"]["m1"] > 0


# TRIM LAW AND PICK
def test_m2_follows_the_trim_law():
    params = ideal()
    at7 = model.at_code(params, 7)
    assert at7.devices["m2"].gm == pytest.approx(0.040 * 35 / 29)
    at0 = model.at_code(params, 0)
    assert at0.devices["m2"].gm == pytest.approx(0.040 * 21 / 29)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("gm2, expected", [(0.040, 4), (0.040 * 29 / 33, 6), (0.040 * 29 / 25, 2)])
def test_model_picks_the_code_with_rho_nearest_one(gm2, expected, reverse):
    # With RL1 = 200 ohm, rho = gm2(k) RL2 Rs / RL1 = 25 gm2(k), and gm2(k) = gm2 (21 + 2k) / 29:
    # rho is 1 at code 4, 6 or 2. A law that falls with the code moves the pick to 7 - k.
    params = ideal(rl1=200.0, gm2=gm2)
    if reverse:
        params.trim_current = {code: params.trim_current[7 - code] for code in range(8)}
        # gm2 at the untrimmed code follows the reversed law too
        params.devices["m2"].gm = gm2 * params.trim_current[4] / params.trim_current[3]
        expected = 7 - expected
    rhos = model.rho_by_code(params, F)
    assert abs(rhos[expected]) == pytest.approx(1.0, abs=0.01)
    assert model.trim.pick_balance(rhos) == expected


# BAD PARAMETERS
def test_missing_device_fails():
    params = ideal()
    del params.devices["m1"]
    with pytest.raises(ValueError, match="m1"):
        params.check()


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_garbled_value_fails(value):
    params = ideal()
    params.devices["m2"].gm = value
    with pytest.raises(ValueError, match="finite"):
        params.check()


def test_missing_trim_code_fails():
    params = ideal()
    del params.trim_current[5]
    with pytest.raises(ValueError, match="trim currents"):
        params.check()


def test_garbled_probe_file_fails(tmp_path):
    path = tmp_path / "probes.txt"
    path.write_text(f"{probes.MARK} 0\n@n.x1.nsg13_lv_nmos[gm] = 1e-3\n@n.x1.nsg13_lv_nmos[gds] = oops\n")
    with pytest.raises(ValueError):
        probes.read(path)


def test_probe_file_missing_a_code_fails(tmp_path):
    path = tmp_path / "probes.txt"
    path.write_text("".join(f"{probes.MARK} {code}\n@n.x1.nsg13_lv_nmos[gm] = 1e-3\n" for code in range(7)))
    with pytest.raises(ValueError, match="codes"):
        probes.read(path)


def test_missing_probe_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        probes.read(tmp_path / "probes.txt")
