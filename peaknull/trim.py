import cmath
import math
import numbers

SINGULAR_LIMIT = 1e-12  # relative determinant
UNTRIMMED_CODE = 4
ALWAYS_ON = 21                 # units on at every code
CODES = range(8)


def weights(v1_test, v2_test, vsum_test, v1_sig, v2_sig, vsum_sig):
    """Summing weights (w1, w2) of vsum = w1*v1 - w2*v2.

    The test excitation (a current across the common-gate device) and the
    signal excitation each give one complex equation at one frequency.
    Returns (w1, w2) as complex numbers. Raises ValueError on NaN or inf input
    and when the two excitations are not independent.
    """
    v1_test, v2_test, vsum_test, v1_sig, v2_sig, vsum_sig = (
        _phasor(value) for value in (v1_test, v2_test, vsum_test, v1_sig, v2_sig, vsum_sig))

    # [v1_test  -v2_test] [w1]   [vsum_test]
    # [v1_sig   -v2_sig ] [w2] = [vsum_sig ]
    determinant = v2_test * v1_sig - v1_test * v2_sig
    scale = abs(v1_test * v2_sig) + abs(v2_test * v1_sig)
    if scale == 0.0 or abs(determinant) <= SINGULAR_LIMIT * scale:
        raise ValueError("test and signal excitations are not independent")

    w1 = (v2_test * vsum_sig - v2_sig * vsum_test) / determinant
    w2 = (v1_test * vsum_sig - v1_sig * vsum_test) / determinant
    return w1, w2


def rho(v1_test, v2_test, vsum_test, v1_sig, v2_sig, vsum_sig):
    """Cancellation ratio (w2*v2_test)/(w1*v1_test) as a complex number.

    The residue 1 - rho is the share of the common-gate device noise that
    reaches the summing node. rho = 1 is full cancellation.
    """
    w1, w2 = weights(v1_test, v2_test, vsum_test, v1_sig, v2_sig, vsum_sig)
    direct = w1 * _phasor(v1_test)
    if direct == 0:
        raise ValueError("no test signal through the w1 path")
    return (w2 * _phasor(v2_test)) / direct


def pick_balance(ratios):
    """Trim code whose |rho| is nearest 1, the balance gm2 RL2 = (1+A) gm1 RL1 in magnitude.

    ``ratios`` maps code (0..7) to the complex cancellation ratio at the test
    frequency. The phase of rho is left out, because no code moves it.
    """
    checked = {code: _phasor(ratio) for code, ratio in _codes(ratios).items()}
    return pick_code({code: abs(ratio) - 1.0 for code, ratio in checked.items()})


def pick_code(residues):
    """Trim code whose |residue| is nearest zero.

    ``residues`` maps code (0..7) to a real or complex residue. Residues
    within a relative 1e-12 of the smallest count as a tie, which goes to the
    code nearest UNTRIMMED_CODE and then to the lower code.
    """
    sizes = {}
    for code, residue in _codes(residues).items():
        if not isinstance(residue, numbers.Number) or not cmath.isfinite(residue):
            raise ValueError(f"residue of code {code} is not a finite number: {residue!r}")
        sizes[int(code)] = abs(residue)

    smallest = min(sizes.values())
    tied = [code for code, size in sizes.items() if size <= smallest * (1.0 + 1e-12)]
    return min(tied, key=lambda code: (abs(code - UNTRIMMED_CODE), code))


def _codes(table):
    if not table:
        raise ValueError("no codes given")
    for code in table:
        if isinstance(code, bool) or not isinstance(code, numbers.Integral) or code not in CODES:
            raise ValueError(f"trim code must be an integer 0..7, not {code!r}")
    return table


def _phasor(value):
    if not isinstance(value, numbers.Number):
        raise ValueError(f"not a number: {value!r}")
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise ValueError(f"not a finite phasor: {value!r}")
    return value
