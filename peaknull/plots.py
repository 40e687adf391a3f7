"""Draws S21, S11 and noise figure at every corner, and noise figure against code, from a sign-off run."""

import argparse
import io
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

from . import results, rf, runs, spbench, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "peak_null.limits.toml"
LIMIT_ROWS = ("s21_hg", "s11_hg", "nf_hg", "s21_lp", "s11_lp", "nf_lp", "nf_4g")
NAMES = {"hg": "HG", "lp": "LP"}
DPI = 100


def limits(path):
    """The bounds of the plotted spec rows, as name to (min, max)."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as problem:
        raise ValueError(f"{path}: cannot read ({problem})") from problem
    bounds = {row.get("name"): (row.get("min"), row.get("max")) for row in table.get("spec", [])}
    missing = [name for name in LIMIT_ROWS if name not in bounds]
    if missing:
        raise ValueError(f"{path}: no spec row {', '.join(missing)}")
    return bounds


def band(folder, code):
    """Frequency, S21 and S11 in dB of one code."""
    table = spice.read_wrdata(folder / f"band_{code}.txt", spbench.SPARAMS)
    return table["frequency"], rf.db20(table["s_2_1"]), rf.db20(table["s_1_1"])


def noise(folder, code):
    """Frequency and noise figure in dB of one code."""
    path = folder / f"noise_{code}.txt"
    table = spice.read_wrdata(path, ["inoise_spectrum"])
    try:
        return table["frequency"], rf.noise_figure_db(table["inoise_spectrum"])
    except ValueError as problem:
        raise ValueError(f"{path}: {problem}") from problem


def code_sweep(folder):
    """Noise figure at 4 GHz and the worst over the band, one value per code."""
    at_test, worst = [], []
    for code in spbench.CODES:
        frequency, figure = noise(folder, code)
        try:
            worst.append(rf.worst(frequency, figure, *spbench.BAND, "max")[0])
        except ValueError as problem:
            raise ValueError(f"{folder / f'noise_{code}.txt'}: {problem}") from problem
        at_test.append(float(np.interp(spbench.TEST_FREQUENCY, frequency, figure)))
    return np.array(at_test), np.array(worst)


def gather(run):
    """Every curve of both modes at every corner, read before anything is drawn."""
    curves = {}
    for mode in runs.MODES:
        for corner in runs.CORNERS:
            folder = runs.folder(run, mode, corner)
            log = folder / "command.log"
            code = runs.reported_code(runs.log_values(log), log)
            curves[mode, corner] = {
                "code": code,
                "band": band(folder, code),
                "noise": noise(folder, code),
                "sweep": code_sweep(folder),
            }
    return curves


def limit_line(axis, value):
    if value is not None:
        axis.axhline(value, color="k", lw=0.6, ls=":")


def corner_labels(curves):
    return [f"{corner}: HG code {curves['hg', corner]['code']}, LP code {curves['lp', corner]['code']}"
            for corner in runs.CORNERS]


def finish(figure, axes, title, labels, extra=(), columns=3):
    """Grid, one legend for the whole figure below the panels, and the title."""
    for axis in np.ravel(axes):
        axis.grid(alpha=0.3)
    handles = [plt.Line2D([], [], color=f"C{index}") for index in range(len(runs.CORNERS))]
    handles.append(plt.Line2D([], [], color="k", lw=0.6, ls=":"))
    labels = [*labels, "limit"]
    for handle, label in extra:
        handles.append(handle)
        labels.append(label)
    figure.legend(handles, labels, loc="lower center", ncol=columns, fontsize=8, frameon=False)
    figure.suptitle(title, fontsize=10)
    rows = -(-len(labels) // columns)
    figure.tight_layout(rect=(0, (0.2 * rows + 0.1) / figure.get_figheight(), 1, 1))


def sparameters(curves, bounds, caption):
    figure, axes = plt.subplots(2, 2, figsize=(8, 6.4), dpi=DPI, sharex=True)
    for column, mode in enumerate(runs.MODES):
        gain, match = axes[0][column], axes[1][column]
        for index, corner in enumerate(runs.CORNERS):
            frequency, s21, s11 = curves[mode, corner]["band"]
            gain.plot(frequency / 1e9, s21, color=f"C{index}")
            match.plot(frequency / 1e9, s11, color=f"C{index}")
        limit_line(gain, bounds[f"s21_{mode}"][0])
        limit_line(match, bounds[f"s11_{mode}"][1])
        gain.set(ylabel="S21 (dB)", title=f"{NAMES[mode]} S21")
        match.set(xlabel="frequency (GHz)", ylabel="S11 (dB)", title=f"{NAMES[mode]} S11")
    finish(figure, axes, f"S-parameters at the model's code, {caption}", corner_labels(curves))
    return figure


def noise_figure(curves, bounds, caption):
    figure, axes = plt.subplots(1, 2, figsize=(8, 4), dpi=DPI, sharey=True)
    for axis, mode in zip(axes, runs.MODES):
        for index, corner in enumerate(runs.CORNERS):
            frequency, values = curves[mode, corner]["noise"]
            axis.plot(frequency / 1e9, values, color=f"C{index}")
        limit_line(axis, bounds[f"nf_{mode}"][1])
        axis.set(xlabel="frequency (GHz)", ylabel="noise figure (dB)", title=f"{NAMES[mode]} noise figure")
        axis.yaxis.set_tick_params(labelleft=True)
    finish(figure, axes, f"Noise figure at the model's code, {caption}", corner_labels(curves))
    return figure


def noise_code(curves, bounds, caption):
    figure, axes = plt.subplots(2, 2, figsize=(8, 6.4), dpi=DPI, sharex=True)
    codes = np.array(spbench.CODES)
    for column, mode in enumerate(runs.MODES):
        for row, label in enumerate(("at 4 GHz", "worst over 2 to 6 GHz")):
            axis = axes[row][column]
            for index, corner in enumerate(runs.CORNERS):
                entry = curves[mode, corner]
                values = entry["sweep"][row]
                axis.plot(codes, values, "o-", color=f"C{index}", ms=3)
                axis.plot(entry["code"], values[entry["code"]], "o", mfc="none", mec=f"C{index}", ms=10)
            if row == 1:
                limit_line(axis, bounds[f"nf_{mode}"][1])
                axis.set(xlabel="code")
            elif mode == "hg":
                limit_line(axis, bounds["nf_4g"][1])
            axis.set(ylabel="noise figure (dB)", title=f"{NAMES[mode]} noise figure {label}", xticks=codes)
    marker = plt.Line2D([], [], ls="", marker="o", mfc="none", mec="k", ms=10)
    finish(figure, axes, f"Noise figure against code, {caption}", runs.CORNERS, [(marker, "model's code")],
           columns=7)
    return figure


def save(figure, path):
    # A 256-entry palette keeps each PNG near a third of its RGBA size in the repository.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=256).save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, nargs="?", default=Path("build/signoff/peak_null"),
                        help="folder of a finished sign-off run")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.out.is_dir():
            raise ValueError(f"{arguments.out}: no such folder for the PNG files")
        bounds = limits(arguments.limits)
        core = results.source(runs.report(arguments.run))
        curves = gather(arguments.run)
    except ValueError as problem:
        sys.exit(f"plots: {problem}")

    caption = f"{core} core, signoff run signoff/{arguments.run.resolve().name}.toml"
    drawings = {
        "sparameters.png": sparameters(curves, bounds, caption),
        "noise_figure.png": noise_figure(curves, bounds, caption),
        "noise_code.png": noise_code(curves, bounds, caption),
    }
    for name, figure in drawings.items():
        save(figure, arguments.out / name)


if __name__ == "__main__":
    main()
