"""The model against the transistors at one corner: its pick, noise figure and S21 in both modes."""

import argparse
import sys

import numpy as np

from . import budget, model, netlist, probes, rf, spbench, spice, trim

MODES = ("hg", "lp")
GAIN_FREQUENCIES = (2e9, 4e9, 6e9)


def transistors(folder, code):
    """The transistors' S21 (dB) at GAIN_FREQUENCIES and noise figure at 4 GHz, at one code."""
    band = spice.read_wrdata(folder / f"band_{code}.txt", spbench.SPARAMS)
    noise = spice.read_wrdata(folder / f"noise_{code}.txt", ["inoise_spectrum"])
    s21 = rf.db20(band["s_2_1"])
    nf = rf.noise_figure_db(noise["inoise_spectrum"])
    return [_at(band["frequency"], s21, f) for f in GAIN_FREQUENCIES], _at(noise["frequency"], nf, model.TEST_FREQUENCY)


def compare(params, folder):
    """Figures of one mode: both picks, and the model against the transistors at the model's code."""
    model_rho = model.rho_by_code(params)
    picked = trim.pick_balance(model_rho)
    search = spbench.summary({code: spbench.code_figures(folder, code) for code in trim.CODES})
    s21, nf = transistors(folder, picked)
    predicted = model.sweep(params, GAIN_FREQUENCIES, picked)
    at_test = model.response(params, model.TEST_FREQUENCY, picked)
    nf_model = rf.db10(at_test["noise_factor"])
    design = model.design(params, picked)
    steps = np.diff([abs(model_rho[code]) for code in trim.CODES])
    units = {code: trim.ALWAYS_ON * params.trim_current[code] / params.trim_current[0] for code in trim.CODES}
    figures = {
        "model_code": picked,
        "search_code": search["search_code"],
        "nf_4g_model_db": nf_model,
        "nf_4g_transistors_db": nf,
        "nf_4g_error_db": abs(nf_model - nf),
        "rho_mag_model": abs(model_rho[picked]),
        "rho_formula_model": design["rho_formula"],
        "gain_a_model": abs(design["gain_a"]),
        "gain_a_deg_model": float(np.degrees(np.angle(design["gain_a"]))),
        "conductance_model_ms": 1e3 * design["conductance"],
        "rho_step_min": float(steps.min()),
        "gm2_exponent": params.gm_exponent,
    }
    for frequency, mine, theirs in zip(GAIN_FREQUENCIES, predicted["s21_db"], s21):
        tag = f"{frequency / 1e9:.0f}g"
        figures[f"s21_{tag}_model_db"] = float(mine)
        figures[f"s21_{tag}_transistors_db"] = theirs
        ratio = model.response(params, frequency, picked)["rho"]
        figures[f"rho_mag_{tag}_model"] = abs(ratio)
        figures[f"rho_deg_{tag}_model"] = float(np.degrees(np.angle(ratio)))
    for code, value in units.items():
        figures[f"m2_units_code{code}"] = value
    for name, value in at_test["noise_terms"].items():
        group = f"f_{budget.ROLES.get(name, 'other')}_4g_model"
        figures[group] = figures.get(group, 0.0) + value
    return figures


def verdict(results):
    """The rows' figures over both modes: the worst noise figure error, and whether every code step raises |rho|."""
    if not results:
        raise ValueError("no mode was compared")
    errors = [figures["nf_4g_error_db"] for figures in results.values()]
    steps = [figures["rho_step_min"] for figures in results.values()]
    if not all(np.isfinite(errors + steps)):
        raise ValueError("a mode's figures are not finite")
    return max(errors), int(min(steps) > 0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--minutes", type=float, default=20)
    arguments = parser.parse_args(argv)
    bench = spice.environment("model")
    folder, header, netlist_path, temp = bench.folder, bench.header, bench.netlist, bench.temp

    results = {}
    try:
        blocks = probes.find(netlist.read([netlist_path, spbench.TOP]))
        for mode in MODES:
            # Each mode in a folder of its own, since the decks name their files alike
            place = folder / mode
            place.mkdir(exist_ok=True)
            _, params = spbench.probed_run(mode, place, header, netlist_path, temp, blocks, arguments.minutes)
            results[mode] = compare(params, place)
    except (RuntimeError, ValueError) as problem:
        sys.exit(f"model: {problem}")

    for mode, figures in results.items():
        for name, value in figures.items():
            shown = (str(value) if name.endswith("code") else f"{value:.2f}" if "_deg_" in name
                     else f"{value:.4f}" if name.startswith("rho") else f"{value:.3f}")
            print(f"{name}_{mode} = {shown}")
    try:
        error, rising = verdict(results)
    except ValueError as problem:
        sys.exit(f"model: {problem}")
    print(f"nf_4g_error_db = {error:.3f}")
    print(f"rho_monotonic = {rising}")


def _at(frequency, values, point):
    if not frequency[0] <= point <= frequency[-1]:
        raise ValueError(f"{point / 1e9:g} GHz is outside the simulated grid")
    return float(np.interp(point, frequency, values))


if __name__ == "__main__":
    main()
