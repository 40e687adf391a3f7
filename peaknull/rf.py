import numpy as np
import skrf
from scipy.constants import k as BOLTZMANN

EDGE_TOLERANCE = 1e-9  # relative, on band edges


def db10(x):
    """10 log10 of a power ratio. Zero gives -inf."""
    with np.errstate(divide="ignore"):
        return _plain(10.0 * np.log10(np.abs(np.asarray(x))))


def db20(x):
    """20 log10 of a magnitude (complex input is taken as |x|). Zero gives -inf."""
    with np.errstate(divide="ignore"):
        return _plain(20.0 * np.log10(np.abs(np.asarray(x))))


def noise_figure_db(inoise, rs=50.0, t0=290.0):
    """Noise figure in dB from the input-referred noise density of .noise.

    ``inoise`` is ngspice's ``inoise_spectrum`` (V/sqrt(Hz)) of a
    ``.noise v(out) vsrc`` run in which the source resistor ``rs`` sits at
    ``t0`` kelvin and the load is ``noisy=0``. Then F = inoise^2 / (4 k t0 rs).

    An F below 1 cannot come from a correct bench (the source resistor alone
    gives F = 1), so it raises ValueError, as do empty, non-positive,
    complex and NaN inputs.
    """
    density = np.asarray(inoise)
    if density.size == 0:
        raise ValueError("empty noise spectrum")
    if np.iscomplexobj(density) or not np.issubdtype(density.dtype, np.number):
        raise ValueError("noise density must be real")
    density = density.astype(float)
    if not np.all(np.isfinite(density)):
        raise ValueError("noise density has NaN or inf")
    if np.any(density <= 0.0):
        raise ValueError("noise density must be positive")
    if not (np.isfinite(rs) and rs > 0.0 and np.isfinite(t0) and t0 > 0.0):
        raise ValueError(f"rs and t0 must be positive: rs={rs}, t0={t0}")

    factor = density**2 / (4.0 * BOLTZMANN * t0 * rs)
    if np.any(factor < 1.0 - 1e-6):
        raise ValueError(f"noise factor {factor.min():.6g} is below 1, check that "
                         "the source resistor is noisy, at t0 and equal to rs")
    return _plain(10.0 * np.log10(factor))


def rollett(s):
    """Rollett factor k and |D| of 50 ohm two-port S-parameters.

    ``s`` has shape (n, 2, 2). k comes from scikit-rf (Network.stability) and
    is +inf where S12 S21 = 0. D = S11 S22 - S12 S21.
    Returns (k, delta_magnitude), two float arrays of length n.
    """
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or s.shape[0] == 0:
        raise ValueError(f"S-parameters must have shape (n, 2, 2), not {s.shape}")
    s = s.astype(complex)
    if not np.all(np.isfinite(s)):
        raise ValueError("S-parameters have NaN or inf")

    frequency = skrf.Frequency.from_f(np.arange(1, s.shape[0] + 1), unit="hz")
    network = skrf.Network(frequency=frequency, s=s, z0=50.0)
    k = np.asarray(network.stability, dtype=float)
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    return k, delta


def worst(freq, values, lo, hi, kind):
    """Worst value of ``values`` over lo <= f <= hi, returned as (value, frequency).

    ``kind`` is "min" or "max". The band edges are taken with a relative
    tolerance of EDGE_TOLERANCE. A tie goes to the lowest frequency.
    Raises ValueError when the grid does not reach both edges, when a value
    in the band is NaN, or when ``kind`` is unknown.
    """
    if kind not in ("min", "max"):
        raise ValueError(f"kind must be 'min' or 'max', not {kind!r}")
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if np.iscomplexobj(values):
        raise ValueError("values must be real")
    values = values.astype(float)
    if freq.ndim != 1 or freq.shape != values.shape or freq.size == 0:
        raise ValueError(f"freq and values must be 1-D of one length: "
                         f"{freq.shape}, {values.shape}")
    if not np.all(np.isfinite(freq)):
        raise ValueError("frequency grid has NaN or inf")
    if not (np.isfinite(lo) and np.isfinite(hi) and lo <= hi):
        raise ValueError(f"bad band {lo} to {hi}")

    low_edge = lo - EDGE_TOLERANCE * abs(lo)
    high_edge = hi + EDGE_TOLERANCE * abs(hi)
    if freq.min() > lo + EDGE_TOLERANCE * abs(lo):
        raise ValueError(f"grid starts at {freq.min():.9g}, above band edge {lo:.9g}")
    if freq.max() < hi - EDGE_TOLERANCE * abs(hi):
        raise ValueError(f"grid ends at {freq.max():.9g}, below band edge {hi:.9g}")

    inside = (freq >= low_edge) & (freq <= high_edge)
    if not np.any(inside):
        raise ValueError(f"no grid point between {lo:.9g} and {hi:.9g}")
    band_freq = freq[inside]
    band_values = values[inside]
    if np.any(np.isnan(band_values)):
        raise ValueError("NaN in band")

    target = band_values.min() if kind == "min" else band_values.max()
    candidates = band_freq[band_values == target]
    return float(target), float(candidates.min())


def _plain(array):
    return float(array) if np.ndim(array) == 0 else array
