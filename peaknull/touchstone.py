"""Touchstone file of the whole amplifier at one mode and code, with its noise parameters."""

import argparse
import sys
from pathlib import Path

import numpy as np
import skrf
from scipy.constants import zero_Celsius

from . import model, records, rf, spbench, spice

Z0 = 50.0
T0 = 290.0
POINTS = 200  # 0.1 to 20 GHz in 0.1 GHz steps, so 2, 4 and 6 GHz fall on the grid
START, STOP = 0.1e9, 20e9
CHECK_FREQUENCIES = (2e9, 4e9, 6e9)
NF50_TOLERANCE_DB = 0.05
MARGIN_TOLERANCE_DB = 1e-3  # the 1 mohm source resistor of the sp run adds about 1e-4 dB
NOISE_VECTORS = ("NFmin", "SOpt", "Rn")


def deck(mode, code, header, netlist, temp):
    """spbench's circuit with one code's .sp (noise parameters included) and 50-ohm .noise."""
    return "\n".join([*spbench.circuit(mode, header, netlist, temp), "", *control(code), ".end", ""])


def control(code):
    if code not in spbench.CODES:
        raise ValueError(f"code must be 0 to 7, not {code!r}")
    bits = [(code >> bit) & 1 for bit in range(3)]
    return [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        f"alterparam b0={bits[0]}", f"alterparam b1={bits[1]}", f"alterparam b2={bits[2]}",
        "alterparam zport=50", "alterparam rseries=1m",
        "reset",
        f"sp lin {POINTS} {START:g} {STOP:g} 1",
        f"wrdata sparameters.txt {' '.join(spbench.SPARAMS + NOISE_VECTORS)}",
        "alterparam zport=1m", "alterparam rseries=50",
        "reset",
        f"noise v(rfout) vin lin {POINTS} {START:g} {STOP:g}",
        "setplot previous",
        "wrdata noise.txt inoise_spectrum",
        ".endc",
    ]


def results(folder, temp):
    """S-parameters, noise parameters at 290 K and the 50-ohm noise figure of one run.

    ngspice scales its noise correlation matrix by 4kT at the circuit temperature, not at
    290 K, so NFmin and Rn come out referred to the circuit. Fmin - 1 and Rn are scaled by
    T/290 to refer them to 290 K; Gamma_opt is a ratio and does not change.
    """
    table = spice.read_wrdata(Path(folder) / "sparameters.txt", spbench.SPARAMS + NOISE_VECTORS)
    noise = spice.read_wrdata(Path(folder) / "noise.txt", ["inoise_spectrum"])
    for name in ("NFmin", "Rn"):
        if np.any(np.abs(table[name].imag) > 1e-9 * np.maximum(np.abs(table[name].real), 1.0)):
            raise ValueError(f"{name} from sp is not real")

    scale = (temp + zero_Celsius) / T0
    fmin = 1.0 + (10.0 ** (table["NFmin"].real / 10.0) - 1.0) * scale
    return {
        "frequency": table["frequency"],
        "s": spbench.sparameters(table),
        "nfmin_db": rf.db10(fmin),
        "gamma_opt": table["SOpt"],
        "rn": table["Rn"].real * scale,
        "noise_frequency": noise["frequency"],
        "nf_db": rf.noise_figure_db(noise["inoise_spectrum"]),
    }


def noise_factor(fmin, gamma_opt, rn, gamma_source=0.0, z0=Z0):
    """Noise factor (linear) of a two-port fed from gamma_source, from its noise parameters.

    F = Fmin + 4 Rn/Z0 |Gs - Gopt|^2 / ((1 - |Gs|^2) |1 + Gopt|^2), fmin linear, rn in ohm.
    """
    fmin, rn = np.asarray(fmin, dtype=float), np.asarray(rn, dtype=float)
    gamma_opt, gamma_source = np.asarray(gamma_opt, dtype=complex), np.asarray(gamma_source, dtype=complex)
    for name, value in (("fmin", fmin), ("rn", rn), ("gamma_opt", gamma_opt), ("gamma_source", gamma_source)):
        if not np.all(np.isfinite(value)):
            raise ValueError(f"{name} has NaN or inf")
    if np.any(fmin < 1.0) or np.any(rn < 0.0) or not z0 > 0:
        raise ValueError("need Fmin >= 1, Rn >= 0 and Z0 > 0")
    if np.any(np.abs(gamma_opt) >= 1.0) or np.any(np.abs(gamma_source) >= 1.0):
        raise ValueError("reflection coefficients must lie inside the unit circle")

    return fmin + 4.0 * rn / z0 * np.abs(gamma_source - gamma_opt) ** 2 / (
        (1.0 - np.abs(gamma_source) ** 2) * np.abs(1.0 + gamma_opt) ** 2)


def write(path, frequency, s, nfmin_db, gamma_opt, rn, comments=""):
    """Touchstone v1 file, S in RI at 50 ohm and the noise block on the same grid; returns its path.

    rn is in ohm; the file holds it normalised to 50 ohm, as version 1 defines.
    """
    path = Path(path)
    if path.suffix != ".s2p":
        raise ValueError(f"{path}: a two-port Touchstone file ends in .s2p")
    frequency = np.asarray(frequency, dtype=float)
    s = np.asarray(s, dtype=complex)
    noise = [np.asarray(value) for value in (nfmin_db, gamma_opt, rn)]
    if frequency.ndim != 1 or frequency.size == 0 or s.shape != (frequency.size, 2, 2):
        raise ValueError(f"S must have shape (n, 2, 2) on n frequencies: {s.shape}, {frequency.shape}")
    if any(value.shape != frequency.shape for value in noise):
        raise ValueError("noise parameters must lie on the S-parameter grid")
    if not all(np.all(np.isfinite(value)) for value in (frequency, s, *noise)):
        raise ValueError("NaN or inf in the data")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rising")

    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency / 1e9, unit="ghz"), s=s, z0=Z0)
    network.set_noise_a(network.frequency, nfmin_db=noise[0], gamma_opt=noise[1], rn=noise[2])
    network.comments = comments
    network.write_touchstone(path.with_suffix(""), form="ri", skrf_comment=False)
    return path


def checks(network, frequency, nf_db):
    """Figures of a written file against the 50-ohm noise figure of .noise on the same grid."""
    if network.f.shape != frequency.shape or np.any(np.abs(network.f - frequency) > 1e3):
        raise ValueError("the .noise grid differs from the file's grid")
    nfmin_db = rf.db10(network.nfmin)
    error = rf.db10(noise_factor(network.nfmin, network.g_opt, network.rn)) - nf_db

    figures = {"s21_4g_db": rf.db20(network.s[np.argmin(np.abs(frequency - 4e9)), 1, 0])}
    for each in CHECK_FREQUENCIES:
        index = np.argmin(np.abs(frequency - each))
        label = f"{each / 1e9:g}g"
        figures[f"nf50_{label}_db"] = nf_db[index]
        figures[f"nfmin_{label}_db"] = nfmin_db[index]
        figures[f"nf50_error_{label}_db"] = error[index]
    band = (frequency >= spbench.BAND[0] - 1e3) & (frequency <= spbench.BAND[1] + 1e3)
    figures["nf50_error_db"] = float(np.max(np.abs(error[band])))
    figures["nf50_error_grid_db"] = float(np.max(np.abs(error)))
    figures["nfmin_margin_db"] = float(np.min(nf_db - nfmin_db))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("hg", "lp"))
    parser.add_argument("--code", default="model",
                        help="trim code 0 to 7, or model (default) for the model's pick at this corner")
    parser.add_argument("--minutes", type=float, default=10)
    arguments = parser.parse_args(argv)
    bench = spice.environment("touchstone")
    folder, header, netlist, corner, temp = bench.folder, bench.header, bench.netlist, bench.corner, bench.temp
    if not corner:
        sys.exit("touchstone: sign-off environment incomplete: no SIGNOFF_CORNER")

    mode = arguments.mode
    try:
        if arguments.code == "model":
            code = model.pick(records.model_parameters(mode, folder / "probes", header, netlist, temp))
        elif arguments.code.isdigit() and int(arguments.code) in spbench.CODES:
            code = int(arguments.code)
        else:
            raise ValueError(f"code must be 0 to 7 or model, not {arguments.code!r}")
        path = folder / f"{mode}_code{code}.sp"
        path.write_text(deck(mode, code, header, netlist, temp))
        target = folder / f"peak_null_{mode}_{corner}_code{code}.s2p"
        log = spice.run(path, folder, arguments.minutes)
        run = results(folder, temp)
        write(target, run["frequency"], run["s"], run["nfmin_db"], run["gamma_opt"], run["rn"],
              comments=f" peak-null {mode.upper()}, code {code}, corner {corner} ({temp:g} C), "
                       f"pads of 100 fF at both ports\n noise parameters referred to {T0:g} K")
        figures = checks(skrf.Network(str(target)), run["noise_frequency"], run["nf_db"])
    except (RuntimeError, ValueError) as problem:
        sys.exit(f"touchstone: {problem}")

    figures.update(spice.log_counts(log))
    print(f"wrote {target.name}")
    for name, value in figures.items():
        if name.startswith("log_"):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6f}" if "error" in name or "margin" in name else f"{name} = {value:.4f}")

    if figures["nf50_error_db"] > NF50_TOLERANCE_DB or figures["nfmin_margin_db"] < -MARGIN_TOLERANCE_DB:
        sys.exit("touchstone: the noise parameters disagree with the 50-ohm noise figure")


if __name__ == "__main__":
    main()
