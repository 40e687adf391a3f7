import math
from dataclasses import replace

import numpy as np
import pytest
from scipy.integrate import quad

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


# GRID FILES
def test_grid_file_is_read_as_blocks_of_gate_voltage(tmp_path):
    # ngspice runs the gate inside the drain; the role's three members scale the current
    gates, drains = (0.4, 0.5, 0.6), (0.2, 0.7)
    lines = [" v-sweep vgs vds id"]
    lines += [f" {gate} {gate} {drain} {gate * 1e-3 + drain * 1e-4}" for drain in drains for gate in gates]
    path = tmp_path / "grid_m5_4.txt"
    path.write_text("\n".join(lines) + "\n")
    item = distortion.Copy("m5_4", "m5", 4, {}, 3, {"drain": 0.7, "gate": 0.5, "source": 0.0, "bulk": 0.0}, 0.0, 0.0)
    grid = distortion.read_grid(path, item)
    assert list(grid.vgs) == list(gates)
    assert list(grid.vds) == list(drains)
    assert grid.current[2, 0] == pytest.approx(3 * (0.6e-3 + 0.2e-4))
    assert grid.bias == (0.5, 0.7)


def test_grid_file_that_is_not_rectangular_fails(tmp_path):
    path = tmp_path / "grid_m5_4.txt"
    path.write_text(" v-sweep vgs vds id\n 0.4 0.4 0.2 1\n 0.5 0.5 0.2 2\n 0.4 0.4 0.7 3\n")
    item = distortion.Copy("m5_4", "m5", 4, {}, 1, {"drain": 0.7, "gate": 0.5, "source": 0.0, "bulk": 0.0}, 0.0, 0.0)
    with pytest.raises(ValueError, match="blocks"):
        distortion.read_grid(path, item)
    path.write_text(" v-sweep vgs vds id\n 0.4 0.4 0.2 1\n 0.5 0.5 0.2 2\n 0.4 0.4 0.7 3\n 0.6 0.6 0.7 4\n")
    with pytest.raises(ValueError, match="rectangular"):
        distortion.read_grid(path, item)


# DESCRIBING FUNCTION
VGS = np.round(np.arange(0.0, 1.2005, 0.001), 6)
VDS = np.round(np.arange(-4.0, 5.0005, 0.1), 6)
THRESHOLD = 0.4
OVERDRIVE = 0.1
KNEE = 0.2
DRAIN = 0.6


def flat(current, vgs=VGS, bias=THRESHOLD + OVERDRIVE):
    """A grid whose current follows vgs alone, as current(vgs)."""
    values = np.asarray(current(vgs), dtype=float)
    return distortion.Grid(vgs, VDS, np.repeat(values[:, None], VDS.size, axis=1), (bias, DRAIN))


def clipping(vgs=VGS, bias=THRESHOLD + OVERDRIVE, slope=GM):
    """id = slope (vgs - THRESHOLD) above the threshold and nothing below it."""
    return flat(lambda values: slope * np.maximum(values - THRESHOLD, 0.0), vgs, bias)


def clipped_gm(slope, overdrive, swing):
    # Half the slope from the part above the bias, and a symmetric limiter at +-overdrive for the rest
    u = overdrive / swing
    return slope * (0.5 + (math.asin(u) + u * math.sqrt(1 - u * u)) / math.pi)


def knee_current(vgs, vds, slope=GM):
    """id = slope (vgs - THRESHOLD) above the knee in vds, falling linearly to nothing at vds = 0 below it."""
    return slope * np.maximum(vgs - THRESHOLD, 0.0) * np.minimum(vds, KNEE) / KNEE


def knee(overdrive=0.2, drain=KNEE, slope=GM):
    """A knee device on a grid with the threshold, the knee and the operating point on grid lines."""
    vgs = np.round(np.arange(0.0, 1.2005, 0.005), 6)
    vds = np.round(np.arange(-0.5, 1.0005, 0.005), 6)
    current = knee_current(vgs[:, None], vds[None, :], slope)
    return distortion.Grid(vgs, vds, current, (THRESHOLD + overdrive, drain))


def test_linear_device_keeps_its_gm_at_any_swings_and_phase():
    gm, gds = 0.03, 0.004
    grid = distortion.Grid(VGS, VDS, gm * VGS[:, None] + gds * VDS[None, :], (0.5, DRAIN))
    for gate, drain in ((0.1, -0.2), (0.05j, 0.3 * np.exp(2.5j)), (0.2 * np.exp(-1j), 0.0)):
        assert grid.transconductance(gate, drain, gds) == pytest.approx(gm, rel=1e-9)
    assert grid.slopes() == pytest.approx((gm, gds), rel=1e-9)


def test_knee_device_at_its_knee_by_hand():
    # Biased at the knee with the drain in antiphase, vds = KNEE - b sin t sits below the knee for
    # half the period, where id = g (o + a sin t)(1 - b sin t / KNEE). Its sin t part over the
    # period gives I1 = g (a - o beta / 2 - 4 a beta / (3 pi)) with beta = b / KNEE, in phase with the gate.
    overdrive, gate, drain = 0.2, 0.08, 0.05
    beta = drain / KNEE
    expected = GM * (gate - overdrive * beta / 2 - 4 * gate * beta / (3 * math.pi))
    found = knee(overdrive).fundamental(gate, -drain)
    assert found.real == pytest.approx(expected, rel=1e-5)
    assert abs(found.imag) < 1e-9


def test_knee_device_against_a_direct_integral():
    # Above the knee, nearly in antiphase, the drain dips past the knee; the period is integrated
    # here as (1/pi) integral of id(vgs0 + |Vg| sin t, vds0 + |Vd| sin(t + phase)) e^-jt dt
    overdrive, drain_bias, gds = 0.15, KNEE + 0.05, 0.01
    gate, drain = 0.1 * np.exp(0.4j), 0.15 * np.exp((0.4 + 2.8) * 1j)
    phase = np.angle(drain / gate)

    def part(function):
        value = quad(lambda t: knee_current(THRESHOLD + overdrive + abs(gate) * math.sin(t),
                                            drain_bias + abs(drain) * math.sin(t + phase)) * function(t),
                     0, 2 * math.pi, limit=400, epsabs=1e-14)[0]
        return value / math.pi

    fundamental = part(math.cos) - 1j * part(math.sin)
    # |V| sin(t + phase) is the phasor -j |V| e^(j phase), against the gate's -j |Vg|
    expected = (fundamental - gds * (-1j * abs(drain) * np.exp(1j * phase))) / (-1j * abs(gate))
    found = knee(overdrive, drain_bias).transconductance(gate, drain, gds)
    assert found == pytest.approx(expected, rel=1e-5)
    assert abs(found) < GM


def test_square_law_keeps_its_small_signal_gm_below_the_overdrive():
    # k (Vov + V sin t)^2 has no odd term above the fundamental, so Gm = 2 k Vov while V < Vov
    k, overdrive = 0.1, 0.2
    grid = flat(lambda values: k * np.maximum(values - THRESHOLD, 0.0) ** 2, bias=THRESHOLD + overdrive)
    for swing in (0.01, 0.1, 0.19):
        assert grid.transconductance(swing, -swing, 0.0) == pytest.approx(2 * k * overdrive, rel=1e-4)


def test_clipped_line_falls_to_half_its_slope():
    grid = clipping()
    assert grid.transconductance(0.05, 0.1, 0.0) == pytest.approx(GM, rel=1e-9)
    for swing in (0.15, 0.3, 0.45):
        assert grid.transconductance(swing, 0.0, 0.0) == pytest.approx(clipped_gm(GM, OVERDRIVE, swing), rel=1e-5)

    # biased at the threshold, as in class B, half the slope at every swing
    assert clipping(bias=THRESHOLD).transconductance(0.3, 0.0, 0.0) == pytest.approx(GM / 2, rel=1e-5)

    # far above the overdrive it tends to the same, 4 b / (pi V) over half the slope
    wide = np.round(np.arange(-10.0, 10.0005, 0.001), 6)
    gm = clipping(wide).transconductance(9.0, 0.0, 0.0)
    assert gm == pytest.approx(clipped_gm(GM, OVERDRIVE, 9.0), rel=1e-5)
    assert gm / (GM / 2) - 1 == pytest.approx(4 * OVERDRIVE / (math.pi * 9.0), rel=1e-3)


def test_describing_function_refuses_a_swing_past_the_grid():
    grid = clipping(np.round(np.arange(0.3, 0.7005, 0.001), 6))
    assert grid.transconductance(0.2, 0.5, 0.0).real > 0
    with pytest.raises(distortion.BeyondSweep, match="gate swing 0.290 to 0.710 V runs past"):
        grid.transconductance(0.21, 0.5, 0.0)
    with pytest.raises(distortion.BeyondSweep, match="drain swing -3.900 to 5.100 V runs past"):
        grid.transconductance(0.1, 4.5j, 0.0)
    with pytest.raises(ValueError, match="no gate swing"):
        grid.transconductance(0.0, 0.1, 0.0)


def test_grid_must_rise_and_hold_its_operating_point():
    current = np.zeros((VGS.size, VDS.size))
    with pytest.raises(ValueError, match="monotonically"):
        distortion.Grid(VGS[::-1], VDS, current, (0.5, DRAIN))
    with pytest.raises(ValueError, match="outside"):
        distortion.Grid(VGS, VDS, current, (0.5, 6.0))
    with pytest.raises(ValueError, match="shape"):
        distortion.Grid(VGS, VDS, current.T, (0.5, DRAIN))


# LARGE-SIGNAL GAIN
def test_compression_point_of_one_clipping_device():
    # vgs = EMF / 2 on the matched input and no feedback, so the gain follows Gm(EMF / 2) alone.
    # Gm / g = 10^(-1/20) at u = b / V = 0.66836, so V = 0.14962 V and EMF = 0.29924 V,
    # 0.22386 mW of available power, -6.500 dBm
    found = distortion.compression(single(), 4, {"m5": clipping()}, F)
    assert found["gain_db"] == pytest.approx(20 * math.log10(2 * GM * 50 * 0.5), abs=1e-6)
    assert found["model_gain_db"] == pytest.approx(found["gain_db"], abs=1e-6)
    assert found["p1db_dbm"] == pytest.approx(-6.500, abs=0.1)
    assert found["ended"] is None
    rows = {row["pin_dbm"]: row for row in found["rows"]}
    # flat until the swing reaches the overdrive at -10 dBm, then down past 3 dB
    assert max(abs(rows[power]["drop_db"]) for power in range(-40, -9)) < 1e-6
    gate, drain = rows[-40]["swings"]["m5"]
    assert abs(gate) == pytest.approx(distortion.emf(-40) / 2, rel=1e-6)
    assert abs(drain) == pytest.approx(GM * 50 * abs(gate), rel=1e-6)
    assert (drain / gate).real < 0
    assert found["rows"][-1]["drop_db"] >= distortion.STOP_DB > found["rows"][-2]["drop_db"]


def test_compression_point_holds_on_the_fine_grid():
    found = distortion.compression(single(), 4, {"m5": clipping()}, F, powers=np.arange(-12.0, 0.0, 0.05))
    assert found["p1db_dbm"] == pytest.approx(-6.500, abs=0.002)


def at_knee():
    """The one-device network with M5 at its knee, its gds the grid's own there: half the slope below."""
    params = single()
    m5 = replace(params.devices["m5"], gds=GM * 0.2 / (2 * KNEE))
    return replace(params, devices={**params.devices, "m5": m5})


def test_compression_point_of_a_device_at_its_knee():
    # vout = -50 I1 and vgs = a = EMF / 2. With o = KNEE the hand-worked fundamental gives a gain
    # 2 I1 / (g a) = 2 / (2 + c a) with c = 8 / (3 pi KNEE), 0 dB at small signal. The knee acts
    # at first order, so the reference at SMALL_DBM is already down by its own c a_ref. The gain
    # is 1 dB below that where 2 + c a = (2 + c a_ref) 10^(1/20): a = 0.057535 V, -14.801 dBm,
    # where 0.057500 V, -14.807 dBm, would be 1 dB below the true small-signal gain
    c = 8 / (3 * math.pi * KNEE)
    reference = distortion.emf(distortion.SMALL_DBM) / 2
    gate = ((2 + c * reference) * 10 ** (1 / 20) - 2) / c
    assert gate == pytest.approx(0.057535, abs=1e-6)
    expected = distortion.available_dbm(2 * gate)
    assert expected == pytest.approx(-14.801, abs=0.001)

    found = distortion.compression(at_knee(), 4, {"m5": knee()}, F, powers=np.arange(-20.0, -10.0, 0.05))
    assert found["model_gain_db"] == pytest.approx(0.0, abs=1e-6)
    assert found["gain_db"] == pytest.approx(20 * math.log10(2 / (2 + c * reference)), abs=1e-6)
    assert found["p1db_dbm"] == pytest.approx(expected, abs=0.002)
    for row in distortion.compression(at_knee(), 4, {"m5": knee()}, F)["rows"]:
        gate, drain = (abs(value) for value in row["swings"]["m5"])
        assert gate == pytest.approx(distortion.emf(row["pin_dbm"]) / 2, rel=1e-6)
        assert drain == pytest.approx(2 * gate / (2 + c * gate), rel=1e-5)


def degenerated(ohms):
    """M5 of the one-device network with its source on npk5, over ohms to ground."""
    params = single()
    m5 = replace(params.devices["m5"], source="npk5")
    return replace(params, devices={**params.devices, "m5": m5},
                   resistors={**params.resistors, "rs5": ("npk5", "gnd", ohms)})


def test_degenerated_device_settles_on_its_own_swing():
    # vgs = vx / (1 + gm R) with gm taken at the swing that it sets
    ohms = 25.0
    grid = clipping()
    amplitude = distortion.emf(-3)
    linear = {role: (0j, 0j) for role in distortion.ROLES}
    out, swings, ratios = distortion.settle(degenerated(ohms), 4, {"m5": grid}, amplitude, linear, F)
    gate, drain = swings["m5"]
    gm = GM * ratios["m5"]
    assert gm == pytest.approx(grid.transconductance(gate, drain, 0.0), rel=1e-6)
    assert abs(gate) == pytest.approx(amplitude / 2 / (1 + gm.real * ohms), rel=1e-6)
    assert abs(out) == pytest.approx(abs(gm) * abs(gate) * 50, rel=1e-6)


def test_compression_fails_where_the_grid_ends_first():
    # the gate can swing 0.12 V, short of the 0.1496 V at the compression point
    short = clipping(np.round(np.arange(0.38, 0.6205, 0.001), 6))
    with pytest.raises(distortion.BeyondSweep, match="before the gain") as failure:
        distortion.compression(single(), 4, {"m5": short}, F)
    assert "m5's gate swing" in str(failure.value)
    found = failure.value.found
    assert found["p1db_dbm"] is None
    assert found["rows"][-1]["pin_dbm"] == -9
    assert found["ended"].startswith("-8 dBm")


def test_compression_table_ends_where_the_grid_ends_past_the_point():
    # 0.2 V of swing is reached at -3.98 dBm, 1.89 dB down and short of the 3 dB stop
    found = distortion.compression(single(), 4, {"m5": clipping(np.round(np.arange(0.3, 0.7005, 0.001), 6))}, F)
    assert found["p1db_dbm"] == pytest.approx(-6.500, abs=0.1)
    assert found["ended"].startswith("-3 dBm")
    assert found["rows"][-1]["pin_dbm"] == -4


def steep(factor):
    """A slope that steps up by ``factor`` past 40 mV either side of a 0.5 V bias."""
    return flat(lambda values: GM * (values - 0.5) + factor * GM * np.sign(values - 0.5)
                * np.maximum(np.abs(values - 0.5) - 0.04, 0.0), bias=0.5)


def test_ringing_passes_settle_on_shorter_steps(monkeypatch):
    # Behind degeneration, the swing at a low gm drives the gm high, and the swing at a high gm
    # drives it back low. Whole steps ring between the two, and halved ones settle
    linear = {role: (0j, 0j) for role in distortion.ROLES}
    out, swings, ratios = distortion.settle(degenerated(25.0), 4, {"m5": steep(10)}, 0.2, linear, F)
    gate, drain = swings["m5"]
    assert GM * ratios["m5"] == pytest.approx(steep(10).transconductance(gate, drain, 0.0), rel=1e-6)
    assert abs(gate) == pytest.approx(0.1 / abs(1 + GM * ratios["m5"] * 25.0), rel=1e-6)
    monkeypatch.setattr(distortion, "LEAST_STEP", 1.0)
    with pytest.raises(RuntimeError, match="did not settle"):
        distortion.settle(degenerated(25.0), 4, {"m5": steep(10)}, 0.2, linear, F)


def test_a_pass_past_the_grid_is_taken_again_shorter(monkeypatch):
    # From 45 mV the second pass overshoots to 48.8 mV, past the grid's 48 mV; the fixed point is at 43.7 mV
    short = steep(10)
    short = flat(lambda values: np.interp(values, short.vgs, short.current[:, 0]),
                 np.round(np.arange(0.452, 0.5485, 0.001), 6), bias=0.5)
    start = {role: (0j, 0j) for role in distortion.ROLES}
    start["m5"] = (0.045, -0.135)
    out, swings, ratios = distortion.settle(degenerated(25.0), 4, {"m5": short}, 0.2, start, F)
    assert abs(swings["m5"][0]) == pytest.approx(0.04368, abs=1e-5)
    monkeypatch.setattr(distortion, "LEAST_STEP", 1.0)
    with pytest.raises(distortion.BeyondSweep, match="m5's gate swing"):
        distortion.settle(degenerated(25.0), 4, {"m5": short}, 0.2, start, F)


def test_an_unsettled_solution_fails():
    # A hundred-thousandfold step is steeper than the shortest step can follow
    linear = {role: (0j, 0j) for role in distortion.ROLES}
    with pytest.raises(RuntimeError, match="did not settle in 200 passes"):
        distortion.settle(degenerated(2.5), 4, {"m5": steep(1e5)}, 0.2, linear, F)
