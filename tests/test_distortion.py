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


# DESCRIBING FUNCTION
VGS = np.round(np.arange(0.0, 1.2005, 0.001), 6)
THRESHOLD = 0.4
OVERDRIVE = 0.1


def clipping(vgs=VGS, bias=THRESHOLD + OVERDRIVE, slope=GM):
    """id = slope (vgs - THRESHOLD) above the threshold and nothing below it."""
    return distortion.Curve(vgs, slope * np.maximum(vgs - THRESHOLD, 0.0), bias)


def clipped_gm(slope, overdrive, swing):
    # Half the slope from the part above the bias, and a symmetric limiter at +-overdrive for the rest
    u = overdrive / swing
    return slope * (0.5 + (math.asin(u) + u * math.sqrt(1 - u * u)) / math.pi)


def test_square_law_keeps_its_small_signal_gm_below_the_overdrive():
    # k (Vov + V sin t)^2 has no odd term above the fundamental, so Gm = 2 k Vov while V < Vov
    k, overdrive = 0.1, 0.2
    curve = distortion.Curve(VGS, k * np.maximum(VGS - THRESHOLD, 0.0) ** 2, THRESHOLD + overdrive)
    for swing in (0.01, 0.1, 0.19):
        assert curve.transconductance(swing) == pytest.approx(2 * k * overdrive, rel=1e-4)


def test_clipped_line_falls_to_half_its_slope():
    curve = clipping()
    assert curve.transconductance(0.05) == pytest.approx(GM, rel=1e-9)
    for swing in (0.15, 0.3, 0.45):
        assert curve.transconductance(swing) == pytest.approx(clipped_gm(GM, OVERDRIVE, swing), rel=1e-5)

    # biased at the threshold, as in class B, half the slope at every swing
    assert clipping(bias=THRESHOLD).transconductance(0.3) == pytest.approx(GM / 2, rel=1e-5)

    # far above the overdrive it tends to the same, 4 b / (pi V) over half the slope
    wide = np.round(np.arange(-10.0, 10.0005, 0.001), 6)
    gm = clipping(wide).transconductance(9.0)
    assert gm == pytest.approx(clipped_gm(GM, OVERDRIVE, 9.0), rel=1e-5)
    assert gm / (GM / 2) - 1 == pytest.approx(4 * OVERDRIVE / (math.pi * 9.0), rel=1e-3)


def test_describing_function_refuses_a_swing_past_the_sweep():
    curve = clipping(np.round(np.arange(0.3, 0.7005, 0.001), 6))
    assert curve.transconductance(0.2) > 0
    with pytest.raises(distortion.BeyondSweep, match="runs past"):
        curve.transconductance(0.21)
    with pytest.raises(ValueError, match="not positive"):
        curve.transconductance(0.0)


def test_curve_must_rise_in_vgs():
    with pytest.raises(ValueError, match="monotonically"):
        distortion.Curve(VGS[::-1], VGS, 0.5)


# LARGE-SIGNAL GAIN
def test_compression_point_of_one_clipping_device():
    # vgs = EMF / 2 on the matched input and no feedback, so the gain follows Gm(EMF / 2) alone.
    # Gm / g = 10^(-1/20) at u = b / V = 0.66836, so V = 0.14962 V and EMF = 0.29924 V,
    # 0.22386 mW of available power, -6.500 dBm
    found = distortion.compression(single(), 4, {"m5": clipping()}, F)
    assert found["gain_db"] == pytest.approx(20 * math.log10(2 * GM * 50 * 0.5), abs=1e-6)
    assert found["p1db_dbm"] == pytest.approx(-6.500, abs=0.1)
    assert found["ended"] is None
    rows = {row["pin_dbm"]: row for row in found["rows"]}
    # flat until the swing reaches the overdrive at -10 dBm, then down past 3 dB
    assert max(abs(rows[power]["drop_db"]) for power in range(-40, -9)) < 1e-6
    assert rows[-40]["swings"]["m5"] == pytest.approx(distortion.emf(-40) / 2, rel=1e-6)
    assert found["rows"][-1]["drop_db"] >= distortion.STOP_DB > found["rows"][-2]["drop_db"]


def test_compression_point_holds_on_the_fine_grid():
    found = distortion.compression(single(), 4, {"m5": clipping()}, F, powers=np.arange(-12.0, 0.0, 0.05))
    assert found["p1db_dbm"] == pytest.approx(-6.500, abs=0.002)


def degenerated(ohms):
    """M5 of the one-device network with its source on npk5, over ohms to ground."""
    params = single()
    m5 = replace(params.devices["m5"], source="npk5")
    return replace(params, devices={**params.devices, "m5": m5},
                   resistors={**params.resistors, "rs5": ("npk5", "gnd", ohms)})


def test_degenerated_device_settles_on_its_own_swing():
    # vgs = vx / (1 + gm R) with gm taken at the swing that it sets
    ohms = 25.0
    curve = clipping()
    amplitude = distortion.emf(-3)
    linear = {role: 0.0 for role in distortion.ROLES}
    out, swings, ratios = distortion.settle(degenerated(ohms), 4, {"m5": curve}, amplitude, linear, F)
    gm = GM * ratios["m5"]
    assert ratios["m5"] == pytest.approx(curve.ratio(swings["m5"]), rel=1e-12)
    assert swings["m5"] == pytest.approx(amplitude / 2 / (1 + gm * ohms), rel=1e-6)
    assert abs(out) == pytest.approx(gm * swings["m5"] * 50, rel=1e-6)


def test_compression_fails_where_the_sweep_ends_first():
    # the gate can swing 0.12 V, short of the 0.1496 V at the compression point
    short = clipping(np.round(np.arange(0.38, 0.6205, 0.001), 6))
    with pytest.raises(distortion.BeyondSweep, match="before the gain") as failure:
        distortion.compression(single(), 4, {"m5": short}, F)
    assert "m5's gate swing" in str(failure.value)
    found = failure.value.found
    assert found["p1db_dbm"] is None
    assert found["rows"][-1]["pin_dbm"] == -9
    assert found["ended"].startswith("-8 dBm")


def test_compression_table_ends_where_the_sweep_ends_past_the_point():
    # 0.2 V of swing is reached at -3.98 dBm, 1.89 dB down and short of the 3 dB stop
    found = distortion.compression(single(), 4, {"m5": clipping(np.round(np.arange(0.3, 0.7005, 0.001), 6))}, F)
    assert found["p1db_dbm"] == pytest.approx(-6.500, abs=0.1)
    assert found["ended"].startswith("-3 dBm")
    assert found["rows"][-1]["pin_dbm"] == -4


def test_an_unsettled_solution_fails():
    # A slope that steps up a hundredfold past a 40 mV knee, behind degeneration: the swing at the
    # low gm drives the gm high, and the swing at the high gm drives it back low, without end
    offset = VGS - 0.5
    knee = 0.04
    current = GM * offset + 99 * GM * np.sign(offset) * np.maximum(np.abs(offset) - knee, 0.0)
    curve = distortion.Curve(VGS, current, 0.5)
    linear = {role: 0.0 for role in distortion.ROLES}
    with pytest.raises(RuntimeError, match="did not settle"):
        distortion.settle(degenerated(2.5), 4, {"m5": curve}, 0.2, linear, F)
