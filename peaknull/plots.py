"""Plots S21, S11 and the noise figure against frequency at the picked code, from hg and lp run folders."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import rf, spbench, spice  # noqa: E402


def picked_code(folder):
    match = re.search(r"^code = (\d)$", (folder / "command.log").read_text(), re.M)
    if not match:
        raise SystemExit(f"plots: no code line in {folder / 'command.log'}")
    return int(match[1])


def curves(folder):
    code = picked_code(folder)
    band = spice.read_wrdata(folder / f"band_{code}.txt", spbench.SPARAMS)
    noise = spice.read_wrdata(folder / f"noise_{code}.txt", ["inoise_spectrum"])
    return code, band["frequency"] / 1e9, rf.db20(band["s_2_1"]), rf.db20(band["s_1_1"]), noise["frequency"] / 1e9, \
        rf.noise_figure_db(noise["inoise_spectrum"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("hg", type=Path, help="run folder of bench hg at one corner")
    parser.add_argument("lp", type=Path, help="run folder of bench lp at the same corner")
    parser.add_argument("--title", default="tt, extracted core")
    parser.add_argument("--out", type=Path, default=Path("doc/sparameters_tt.png"))
    arguments = parser.parse_args(argv)

    figure, (gain, noise) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for mode, folder, style in (("HG", arguments.hg, "-"), ("LP", arguments.lp, "--")):
        code, f, s21, s11, fn, nf = curves(folder)
        gain.plot(f, s21, "C0" + style, label=f"S21 {mode} (code {code})")
        gain.plot(f, s11, "C1" + style, label=f"S11 {mode}")
        noise.plot(fn, nf, "C2" + style, label=f"{mode} (code {code})")
    gain.axhline(12, color="C0", lw=0.6, ls=":")
    gain.axhline(8, color="C0", lw=0.6, ls=":")
    gain.axhline(-8, color="C1", lw=0.6, ls=":")
    noise.axhline(5.0, color="C2", lw=0.6, ls=":")
    noise.axhline(6.5, color="C2", lw=0.6, ls=":")
    gain.set(xlabel="frequency (GHz)", ylabel="dB", title=f"S-parameters, {arguments.title}")
    noise.set(xlabel="frequency (GHz)", ylabel="noise figure (dB)", title=f"Noise figure, {arguments.title}")
    for axis in (gain, noise):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
