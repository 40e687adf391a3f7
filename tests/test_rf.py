import cmath
import math

import numpy as np
import pytest

from peaknull.rf import db10, db20, rollett, worst


def two_port(s11, s12, s21, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


def rollett_by_formula(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


# ROLLETT
def test_matched_3db_pad():
    half = 1 / math.sqrt(2)
    k, delta = rollett(two_port(0, half, half, 0))
    assert k[0] == pytest.approx(1.25, abs=1e-12)
    assert delta[0] == pytest.approx(0.5, abs=1e-12)


def test_unilateral_stage():
    k, delta = rollett(two_port(0.5, 0, 4.0, 0.4))
    assert k[0] == math.inf
    assert delta[0] == pytest.approx(0.2, abs=1e-12)


def test_weak_reverse_stage_catches_sign_of_d():
    # S11 S22 = S12 S21, so D = 0 and k = 0.59 / 0.4. A plus sign in D gives 1.875.
    k, delta = rollett(two_port(0.5, 0.05, 4.0, 0.4))
    assert delta[0] == pytest.approx(0.0, abs=1e-12)
    assert k[0] == pytest.approx(1.475, abs=1e-12)


def test_active_two_port_below_one():
    s = two_port(cmath.rect(0.6, math.radians(-60)), cmath.rect(0.15, math.radians(30)),
                 cmath.rect(5.0, math.radians(100)), cmath.rect(0.5, math.radians(-40)))
    k, delta = rollett(s)
    expected_k, expected_delta = rollett_by_formula(s)
    assert k[0] < 1.0
    assert k[0] == pytest.approx(0.887836, abs=1e-6)  # a plus sign in D gives 0.502
    assert k[0] == pytest.approx(expected_k[0], abs=1e-12)
    assert delta[0] == pytest.approx(expected_delta[0], abs=1e-12)


def test_swapped_transmission_keeps_k():
    forward = two_port(0.3 - 0.2j, 0.05 + 0.02j, 2.0 + 1.0j, 0.1 + 0.4j)
    reverse = forward.copy()
    reverse[:, 0, 1], reverse[:, 1, 0] = forward[:, 1, 0], forward[:, 0, 1]
    np.testing.assert_allclose(rollett(forward)[0], rollett(reverse)[0], rtol=1e-14)
    np.testing.assert_allclose(rollett(forward)[1], rollett(reverse)[1], rtol=1e-14)


def test_random_two_ports_match_formula():
    generator = np.random.default_rng(7)
    s = generator.normal(size=(50, 2, 2)) + 1j * generator.normal(size=(50, 2, 2))
    k, delta = rollett(s)
    expected_k, expected_delta = rollett_by_formula(s)
    assert k.shape == (50,) and delta.shape == (50,)
    np.testing.assert_allclose(k, expected_k, rtol=1e-12)
    np.testing.assert_allclose(delta, expected_delta, rtol=1e-12)


@pytest.mark.parametrize("bad", [np.zeros((0, 2, 2)), np.zeros((3, 2)), np.zeros((3, 3, 3)),
                                 np.full((1, 2, 2), np.nan)])
def test_rollett_rejects_bad_shape_and_nan(bad):
    with pytest.raises(ValueError):
        rollett(bad)


# WORST
GRID = np.linspace(1e9, 10e9, 91)  # 100 MHz steps


def band_values(worst_at, worst_value, base=1.0):
    values = np.full(GRID.size, base)
    values[np.argmin(np.abs(GRID - worst_at))] = worst_value
    return values


@pytest.mark.parametrize("worst_at", [2e9, 6e9, 3.7e9])
def test_worst_max_at_any_place_in_band(worst_at):
    values = band_values(worst_at, 5.0)
    values[0] = 50.0   # out of band
    values[-1] = 50.0
    value, frequency = worst(GRID, values, 2e9, 6e9, "max")
    assert value == 5.0
    assert frequency == pytest.approx(worst_at, rel=1e-12)


@pytest.mark.parametrize("worst_at", [2e9, 6e9])
def test_worst_min_at_either_edge(worst_at):
    values = band_values(worst_at, -3.0, base=10.0)
    values[5] = -30.0  # 1.5 GHz, out of band
    value, frequency = worst(GRID, values, 2e9, 6e9, "min")
    assert value == -3.0
    assert frequency == pytest.approx(worst_at, rel=1e-12)


def test_worst_ramp_both_directions():
    rising = np.linspace(0.0, 1.0, GRID.size)
    assert worst(GRID, rising, 2e9, 6e9, "max")[1] == pytest.approx(6e9)
    assert worst(GRID, rising, 2e9, 6e9, "min")[1] == pytest.approx(2e9)
    assert worst(GRID, rising[::-1], 2e9, 6e9, "max")[1] == pytest.approx(2e9)
    assert worst(GRID, rising[::-1], 2e9, 6e9, "min")[1] == pytest.approx(6e9)


def test_worst_edge_tolerance():
    grid = np.array([2e9 * (1 + 1e-12), 4e9, 6e9 * (1 - 1e-12)])
    assert worst(grid, [3.0, 1.0, 2.0], 2e9, 6e9, "max") == (3.0, grid[0])
    assert worst(grid, [1.0, 2.0, 3.0], 2e9, 6e9, "max") == (3.0, grid[2])


@pytest.mark.parametrize("lo, hi", [(2e9 * (1 - 1e-6), 6e9), (2e9, 6e9 * (1 + 1e-6)),
                                    (0.5e9, 6e9), (2e9, 11e9)])
def test_worst_band_edge_off_grid_raises(lo, hi):
    grid = np.linspace(2e9, 6e9, 41)
    with pytest.raises(ValueError):
        worst(grid, np.ones(grid.size), lo, hi, "max")


def test_worst_nan_in_band_raises():
    values = np.ones(GRID.size)
    values[np.argmin(np.abs(GRID - 4e9))] = np.nan
    with pytest.raises(ValueError):
        worst(GRID, values, 2e9, 6e9, "min")


def test_worst_nan_out_of_band_is_ignored():
    values = np.ones(GRID.size)
    values[0] = np.nan
    assert worst(GRID, values, 2e9, 6e9, "min") == (1.0, pytest.approx(2e9))


@pytest.mark.parametrize("kind", ["mean", "Max", None])
def test_worst_unknown_kind_raises(kind):
    with pytest.raises(ValueError):
        worst(GRID, np.ones(GRID.size), 2e9, 6e9, kind)


def test_worst_needs_one_point_in_band():
    with pytest.raises(ValueError):
        worst([1e9, 7e9], [1.0, 2.0], 2e9, 6e9, "max")


# DECIBELS
def test_decibels():
    assert db20(10.0) == pytest.approx(20.0)
    assert db20(-0.5j) == pytest.approx(20 * math.log10(0.5))
    assert db10(2.0) == pytest.approx(10 * math.log10(2))
    np.testing.assert_allclose(db20(np.array([1.0, 0.1])), [0.0, -20.0])
