import argparse
import math
import numbers
import sys

import numpy as np
from scipy.signal.windows import blackmanharris

from peaknull.spice import read_wrdata

LOAD_OHMS = 50.0
UNIFORM_TOLERANCE = 1e-6  # relative step spread still taken as uniform
COHERENT_TOLERANCE = 1e-6  # cycles per record
WINDOWED_MIN_PERIODS = 5  # Blackman-Harris main lobe is 4 bins wide each side
INTERPOLATION_SHARE = 0.02  # of the IM3 amplitude, about 0.2 dB
PRODUCTS = ("f1", "f2", "2f1-f2", "2f2-f1")


def two_tone(time, v, f1, f2, settle):
    """Peak amplitudes (V) at f1, f2, 2f1-f2 and 2f2-f1 of a transient record.

    The analysis record is the end of the trace after ``settle``, trimmed to
    the largest whole number of periods of the tone spacing |f2 - f1|. If the
    samples are not on a uniform grid that fits this record exactly (ngspice
    output rarely is), the record is first resampled with numpy.interp onto
    a uniform grid with the median step of the trace in it.

    Linear interpolation leaves an error near (pi f h)^2 / 2 of the
    fundamental, where h is the largest step in the record. A change of step
    inside the record modulates that error and spreads it onto the IM3
    products, so a resampled record raises ValueError when the estimate
    exceeds INTERPOLATION_SHARE of the smaller IM3 amplitude. The bench must
    then lower the transient tmax.

    A record that holds whole cycles of both tones is coherent and gets no
    window. Any other record gets a Blackman-Harris window and must span at
    least WINDOWED_MIN_PERIODS tone spacings. Each amplitude is read from the
    DFT at the exact product frequency after the mean is removed.

    Returns a dict with the keys "f1", "f2", "2f1-f2" and "2f2-f1".
    """
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if time.ndim != 1 or time.shape != v.shape or time.size < 4:
        raise ValueError(f"time and v must be 1-D of one length: {time.shape}, {v.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(v))):
        raise ValueError("trace has NaN or inf")
    steps = np.diff(time)
    if np.any(steps <= 0.0):
        raise ValueError("time is not strictly increasing")
    for value, label in ((f1, "f1"), (f2, "f2"), (settle, "settle")):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"{label} must be a finite number: {value!r}")
    if f1 <= 0.0 or f2 <= 0.0 or f1 == f2:
        raise ValueError(f"tones must be positive and distinct: {f1}, {f2}")
    frequencies = {"f1": f1, "f2": f2, "2f1-f2": 2 * f1 - f2, "2f2-f1": 2 * f2 - f1}
    if min(frequencies.values()) <= 0.0:
        raise ValueError("an IM3 product falls at or below DC")

    # RECORD LENGTH
    spacing = abs(f2 - f1)
    span = time[-1] - max(settle, time[0])
    periods = math.floor(span * spacing + 1e-9)
    if periods < 1:
        raise ValueError(f"less than one period of {spacing:.6g} Hz after settle")
    length = periods / spacing
    coherent = all(abs(f * length - round(f * length)) < COHERENT_TOLERANCE
                   for f in (f1, f2))
    if not coherent and periods < WINDOWED_MIN_PERIODS:
        raise ValueError(f"incoherent record needs {WINDOWED_MIN_PERIODS} periods of "
                         f"the tone spacing, has {periods}")

    # UNIFORM GRID
    step = float(np.median(steps))
    count = int(round(length / step))
    uniform = np.all(np.abs(steps - step) <= UNIFORM_TOLERANCE * step)
    fits = abs(count * step - length) <= UNIFORM_TOLERANCE * step
    largest_step = 0.0
    if uniform and fits and count <= time.size:
        samples = v[-count:]
    else:
        count = int(math.ceil(length / step))
        grid = time[-1] - length + length * np.arange(1, count + 1) / count
        samples = np.interp(grid, time, v)
        first = max(np.searchsorted(time, grid[0]) - 1, 0)
        largest_step = float(steps[first:].max())
        step = length / count
    if max(frequencies.values()) >= 0.5 / step:
        raise ValueError("sample step too coarse for the IM3 products")

    # AMPLITUDES
    window = np.ones(count) if coherent else blackmanharris(count)
    weight = window.sum()
    samples = samples - np.dot(window, samples) / weight
    index = np.arange(count) * step
    amplitudes = {name: float(2.0 * abs(np.dot(window * samples,
                                               np.exp(-2j * np.pi * f * index))) / weight)
                  for name, f in frequencies.items()}

    # RESAMPLING ERROR
    top = max(frequencies.values())
    estimate = (math.pi * top * largest_step) ** 2 / 2.0 * max(amplitudes["f1"], amplitudes["f2"])
    floor = INTERPOLATION_SHARE * min(amplitudes["2f1-f2"], amplitudes["2f2-f1"])
    if estimate > floor:
        needed = largest_step * math.sqrt(floor / estimate)
        raise ValueError(f"trace step {largest_step:.3g} s is too coarse for linear "
                         f"resampling at this IM3 level, keep steps below {needed:.3g} s")
    return amplitudes


def amplitude_dbm(amplitude, load=LOAD_OHMS):
    """Power in dBm of a peak amplitude into ``load`` ohms, P = A^2 / (2 R)."""
    if not (math.isfinite(amplitude) and amplitude > 0.0):
        raise ValueError(f"amplitude must be positive: {amplitude!r}")
    return 10.0 * math.log10(amplitude**2 / (2.0 * load) / 1e-3)


def iip3_dbm(pin_dbm, fund_dbm, im3_dbm):
    """Input IP3 in dBm, pin + (fund - im3) / 2, from powers into 50 ohm.

    ``fund_dbm`` and ``im3_dbm`` are each one value or the two sides. The
    lower fundamental and the higher IM3 product are used, which is the worst
    side.
    """
    pin_dbm = _finite(pin_dbm, "pin_dbm")
    fund = min(_finite_list(fund_dbm, "fund_dbm"))
    im3 = max(_finite_list(im3_dbm, "im3_dbm"))
    return pin_dbm + (fund - im3) / 2.0


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m peaknull.tone",
        description="IIP3 from a two-tone transient (wrdata file with time and v(rfout)).")
    parser.add_argument("file")
    parser.add_argument("--f1", type=float, required=True)
    parser.add_argument("--f2", type=float, required=True)
    parser.add_argument("--pin-dbm", type=float, required=True)
    parser.add_argument("--settle", type=float, required=True)
    options = parser.parse_args(argv)

    try:
        trace = read_wrdata(options.file, ["v(rfout)"])
        if "time" not in trace:
            raise ValueError(f"{options.file}: scale is not time")
        amplitudes = two_tone(trace["time"], trace["v(rfout)"],
                              options.f1, options.f2, options.settle)
        fund = min(amplitude_dbm(amplitudes["f1"]), amplitude_dbm(amplitudes["f2"]))
        im3 = max(amplitude_dbm(amplitudes["2f1-f2"]), amplitude_dbm(amplitudes["2f2-f1"]))
        iip3 = iip3_dbm(options.pin_dbm, fund, im3)
    except ValueError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    print(f"iip3_dbm = {iip3:.3f}")
    print(f"fund_dbm = {fund:.3f}")
    print(f"im3_dbm = {im3:.3f}")
    return 0


def _finite(value, label):
    try:
        value = float(value)
    except (TypeError, ValueError) as problem:
        raise ValueError(f"{label} is not a number: {value!r}") from problem
    if not math.isfinite(value):
        raise ValueError(f"{label} is not finite")
    return value


def _finite_list(values, label):
    if np.ndim(values) == 0:
        values = [values]
    values = [_finite(value, label) for value in np.ravel(values)]
    if not 1 <= len(values) <= 2:
        raise ValueError(f"{label} must hold one or two values")
    return values


if __name__ == "__main__":
    sys.exit(main())
