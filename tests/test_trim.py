import cmath
import math

import pytest

from peaknull.trim import pick_balance, pick_code, rho, weights

W1 = 0.8 - 0.15j
W2 = 1.3 + 0.2j


def summing(w1, w2, v1, v2):
    return w1 * v1 - w2 * v2


def excitations(v1_test, v2_test, v1_sig, v2_sig, w1=W1, w2=W2):
    return (v1_test, v2_test, summing(w1, w2, v1_test, v2_test),
            v1_sig, v2_sig, summing(w1, w2, v1_sig, v2_sig))


# WEIGHTS
def test_weights_recovered():
    case = excitations(0.31 + 0.07j, -0.52 + 0.11j, 1.9 - 0.4j, 2.6 + 0.3j)
    w1, w2 = weights(*case)
    assert abs(w1 - W1) < 1e-9
    assert abs(w2 - W2) < 1e-9


def test_weights_with_swapped_roles():
    case = excitations(0.31 + 0.07j, -0.52 + 0.11j, 1.9 - 0.4j, 2.6 + 0.3j, w1=W2, w2=W1)
    w1, w2 = weights(*case)
    assert abs(w1 - W2) < 1e-9
    assert abs(w2 - W1) < 1e-9


def test_weights_negative_w2():
    case = excitations(1.0, 0.5j, 0.2, 3.0, w1=1.0, w2=-2.0)
    w1, w2 = weights(*case)
    assert abs(w1 - 1.0) < 1e-9
    assert abs(w2 + 2.0) < 1e-9


@pytest.mark.parametrize("v1_sig, v2_sig", [(0.62 + 0.14j, -1.04 + 0.22j), (0.0, 0.0)])
def test_weights_dependent_excitations_raise(v1_sig, v2_sig):
    # signal excitation is twice the test excitation, or zero
    with pytest.raises(ValueError):
        weights(*excitations(0.31 + 0.07j, -0.52 + 0.11j, v1_sig, v2_sig))


@pytest.mark.parametrize("position", range(6))
def test_weights_nan_raises(position):
    case = list(excitations(0.31 + 0.07j, -0.52 + 0.11j, 1.9 - 0.4j, 2.6 + 0.3j))
    case[position] = complex(math.nan, 0.0)
    with pytest.raises(ValueError):
        weights(*case)


# RHO
def test_rho_of_full_cancellation_is_one():
    v1_test = 0.4 - 0.1j
    v2_test = W1 * v1_test / W2  # vsum_test = 0
    case = excitations(v1_test, v2_test, 1.5 + 0.2j, 0.3 - 0.8j)
    assert abs(case[2]) < 1e-15
    assert abs(rho(*case) - 1.0) < 1e-9


def test_rho_of_partial_cancellation():
    v1_test = 0.4 - 0.1j
    v2_test = (0.9 + 0.05j) * W1 * v1_test / W2
    value = rho(*excitations(v1_test, v2_test, 1.5 + 0.2j, 0.3 - 0.8j))
    assert isinstance(value, complex)
    assert abs(value - (0.9 + 0.05j)) < 1e-9
    assert abs((1 - value) - (0.1 - 0.05j)) < 1e-9


def test_rho_without_w1_path_raises():
    with pytest.raises(ValueError):
        rho(0.0, 1.0, -W2, 1.0, 1.0, W1 - W2)


# PICK CODE
def test_pick_code_smallest_first_or_last():
    assert pick_code({1: 0.05, 6: 0.3, 4: 0.2}) == 1
    assert pick_code({1: 0.3, 6: 0.05, 4: 0.2}) == 6


def test_pick_code_negative_residue_nearer_zero_wins():
    assert pick_code({2: -0.01, 3: 0.02, 4: 0.5}) == 2
    assert pick_code({2: 0.02, 3: -0.01, 4: 0.5}) == 3


def test_pick_code_complex_residue_by_magnitude():
    assert pick_code({0: 0.1 + 0.1j, 7: 0.12}) == 7
    assert pick_code({0: 0.1 + 0.01j, 7: -0.12}) == 0


def test_pick_code_tie_goes_to_code_nearest_four():
    assert pick_code({2: 0.1, 5: -0.1, 7: 0.3}) == 5
    assert pick_code({4: 0.2j, 6: 0.2}) == 4
    assert pick_code({0: 0.1, 1: 0.1}) == 1


def test_pick_code_tie_at_equal_distance_goes_to_lower_code():
    assert pick_code({3: 0.1, 5: 0.1}) == 3
    assert pick_code({5: -0.1, 3: 0.1j}) == 3


@pytest.mark.parametrize("residues", [{}, {2: math.nan, 3: 0.1}, {2: complex(0.1, math.nan)},
                                      {8: 0.1}, {-1: 0.1}, {2.0: 0.1}, {"3": 0.1},
                                      {True: 0.1}, {2: "0.1"}, {2: math.inf}])
def test_pick_code_bad_input_raises(residues):
    with pytest.raises(ValueError):
        pick_code(residues)


# PICK BY BALANCE
@pytest.mark.parametrize("order", [1, -1])
def test_pick_balance_nearest_one_in_both_orders(order):
    magnitudes = [0.62, 0.71, 0.83, 0.93, 1.12, 1.21, 1.33, 1.45]
    ratios = dict(enumerate(magnitudes[::order]))
    expected = 3 if order == 1 else 4
    assert pick_balance(ratios) == expected


def test_pick_balance_ignores_phase():
    ratios = {0: 0.99 * cmath.exp(-0.6j), 1: 0.9, 2: 1.2, 3: 1.3, 4: 1.4, 5: 1.5, 6: 1.6, 7: 1.7}
    assert pick_balance(ratios) == 0


def test_pick_balance_tie_goes_to_code_nearest_four():
    ratios = {0: 1.0, 2: 1.2, 6: 0.8, 7: 1.0}
    assert pick_balance(ratios) == 7


def test_pick_balance_at_end_stop():
    ratios = {code: 0.5 + 0.02 * code for code in range(8)}
    assert pick_balance(ratios) == 7


@pytest.mark.parametrize("ratios", [{}, {0: float("nan")}, {0: "0.9"}, {8: 1.0}, {1.5: 1.0},
                                    {True: 1.0}, {0: complex(1.0, float("inf"))}])
def test_pick_balance_garbled_input_raises(ratios):
    with pytest.raises(ValueError):
        pick_balance(ratios)
