import math
from dataclasses import replace

import numpy as np
import pytest

from peaknull import distortion, model

F = 1e6                      # the pads drop out
GM = 0.04


def device(drain, gate, source, gm=0.0):
    return model.Device(drain=drain, gate=gate, source=source, gm=gm, gmb=0.0, gds=0.0, cgs=0.0, cgd=0.0,
                        cgb=0.0, cdb=0.0, csb=0.0, sid=0.0, ids=1e-3)


def single(gm=GM):
    """M5 alone with its gate on x and its drain on the output; the other roles carry nothing.

    A 50-ohm resistor matches x. The gigaohm resistors tie d1, d2 and sum to x only far enough for the model's rho to be defined.
    """
    return model.Parameters(
        temp=16.85,
        devices={
            "m1": device("d1", "g1", "x"),
            "m2": device("d2", "g2", "gnd"),
            "m3a": device("gnd", "g3a", "sum"),
            "m3b": device("sum", "g3", "gnd"),
            "m5": device("out", "x", "gnd", gm),
        },
        resistors={"rl1a": ("d1", "gnd", 1e3), "rl1b": ("g1", "gnd", 1e3), "rl2a": ("d2", "x", 1e9),
                   "rl2b": ("d2", "sum", 1e9), "rf": ("sum", "d1", 1e9), "rin": ("x", "gnd", 50.0)},
        capacitors={},
        inductors={},
        trim_current={code: 1e-3 for code in range(8)},
        gm_exponent=1.0,
    ).check()


def only_m5(a3):
    return {role: a3 if role == "m5" else 0.0 for role in distortion.ROLES}


# POLYNOMIAL FIT
def test_fit_returns_a_known_cubic():
    offset = np.arange(-0.06, 0.0605, 0.001)
    fitted = distortion.fit(offset, 1e-3 + 2e-2 * offset - 0.5 * offset ** 3)
    assert fitted.a3 == pytest.approx(-0.5, rel=0.01)
    assert fitted.a1 == pytest.approx(2e-2, rel=1e-6)
    assert fitted.i0 == pytest.approx(1e-3, rel=1e-6)
    assert abs(fitted.a2) < 1e-6


def test_fit_refuses_a_sweep_short_of_the_span():
    offset = np.linspace(-0.02, 0.02, 41)
    with pytest.raises(ValueError, match="not"):
        distortion.fit(offset, 1e-3 + 2e-2 * offset)


# HAND-WORKED FIGURES
def test_network_gives_h_and_z_of_the_device():
    # vx = vs / 2 on the matched input, and 1 A into the output sees the 50-ohm load
    gain, transfers = distortion.role_transfers(single(), 4, F)
    h, z = transfers["m5"]
    assert h == pytest.approx(0.5, rel=1e-4)
    assert z == pytest.approx(50.0, rel=1e-4)
    assert gain == pytest.approx(-GM * 50 * 0.5, rel=1e-4)


def test_a_current_across_a_role_reaches_the_output_as_minus_z():
    params = single()
    gain, transfers = distortion.role_transfers(params, 4, F)
    step = 1e-6
    raised = replace(params, devices={**params.devices, "m5": replace(params.devices["m5"], gm=GM + step)})
    h, z = transfers["m5"]
    assert (distortion.role_transfers(raised, 4, F)[0] - gain) / step == pytest.approx(-z * h, rel=1e-6)


def test_iip3_of_one_device():
    # IM3 = 50 * 3/4 * 0.5 * 0.5^3 = 2.34375 V per V^3 against G = 1, so A^2 = 1 / 2.34375
    # and IIP3 = A^2 / (8 * 50) = 1.0667 mW, 0.2803 dBm
    figures = distortion.analyse(single(), 4, only_m5(-0.5), F)
    assert abs(figures["intermod"]) == pytest.approx(2.34375, rel=1e-4)
    assert figures["iip3_dbm"] == pytest.approx(0.2803, abs=0.01)
    assert figures["share"]["m5"] == pytest.approx(1.0)


def test_compression_of_one_device():
    # |1 - 2.34375 A^2| = 10^(-1/20) at A^2 = 0.04640, which is 0.116 mW, -9.355 dBm,
    # 9.64 dB under the IIP3 as for any memoryless cubic
    figures = distortion.analyse(single(), 4, only_m5(-0.5), F)
    assert not figures["expands"]
    assert figures["p1db_dbm"] == pytest.approx(-9.355, abs=0.01)
    assert figures["iip3_dbm"] - figures["p1db_dbm"] == pytest.approx(9.636, abs=0.01)


def test_a_rising_gm_expands_and_has_no_compression_point():
    figures = distortion.analyse(single(), 4, only_m5(0.5), F)
    assert figures["expands"]
    assert figures["p1db_dbm"] is None
    assert figures["iip3_dbm"] == pytest.approx(0.2803, abs=0.01)


def test_table_follows_slopes_of_one_and_three():
    figures = distortion.analyse(single(), 4, only_m5(-0.5), F)
    rows = {row["pin_dbm"]: row for row in distortion.table(figures)}
    assert rows[-30]["pout_linear_dbm"] - rows[-40]["pout_linear_dbm"] == pytest.approx(10.0)
    assert rows[-30]["im3_dbm"] - rows[-40]["im3_dbm"] == pytest.approx(30.0)
    # the two lines meet at the IIP3
    iip3 = figures["iip3_dbm"]
    assert rows[-40]["pout_linear_dbm"] + (iip3 + 40) == pytest.approx(rows[-40]["im3_dbm"] + 3 * (iip3 + 40))


# SWEEP FILES
def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        distortion.read_sweep(tmp_path / "sweep_m1_4.txt", 0.5)


def test_garbled_sweep_file_fails(tmp_path):
    path = tmp_path / "sweep_m1_4.txt"
    path.write_text(" v-sweep vgs id\n 0.44 0.44 1e-4\n 0.45 0.45 1.1e-4 0.3\n")
    with pytest.raises(ValueError):
        distortion.read_sweep(path, 0.5)
    path.write_text(" v-sweep vgs id\n 0.44 0.44 oops\n")
    with pytest.raises(ValueError, match="not a number"):
        distortion.read_sweep(path, 0.5)
    path.write_text(" v-sweep vgs\n 0.44 0.44\n")
    with pytest.raises(ValueError, match="expected column"):
        distortion.read_sweep(path, 0.5)
