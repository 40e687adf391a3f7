"""Types out doc/budget.md from the command logs of the budget and budget_lp benches."""

import argparse
import re
from pathlib import Path

FREQUENCIES = (2, 4, 6)
STAGES = (
    ("input", "2 v(x) / vs, the input divider with Ls and the pads"),
    ("cg", "d1 / x, common gate with the boost"),
    ("cs_divider", "g2 / x, the Cd divider"),
    ("cs", "d2 / g2, the cancelling stage with peaked RL2"),
    ("sum_divider", "g3 / d2, the C3 divider"),
    ("sum", "sum / x, the summing stage output"),
    ("buf_divider", "g5 / sum, the C5 divider"),
    ("buf", "RFOUT / g5, the buffer into 50 ohm"),
)
GROUPS = (
    ("m2", "M2, the cancelling device"),
    ("rl1", "RL1 and its mode switch"),
    ("rl2", "RL2 and the mode switch"),
    ("sum", "summing stage (M3a, M3b, Rg3a, Rg3)"),
    ("buf", "buffer (M5, RF, Rg5)"),
    ("ls", "loss of Ls"),
    ("m1", "M1, the residue after cancellation"),
    ("m2_bias", "Rg2, M2r and its replica load"),
    ("peaking", "loss of the peaking inductors"),
    ("rg1", "Rg1"),
    ("bias", "bias and trim"),
)

HEAD = """# Gain and noise budget

The budget is taken at tt (1.20 V, 27 C) and code 4 on the extracted core, from one AC run and one
`.noise` run of the whole amplifier between 50-ohm ports with the pad capacitances. The gain steps are
ratios of node voltages at the same frequency, so that each pole and divider of the signal path shows
as its own line. Each noise line is the output noise power of a group of devices over that of the
source resistor (held at 290 K), so the lines add up to F - 1. The devices sit at the circuit
temperature.

The HG tables come from `signoff sim signoff/peak_null.toml budget --corner tt` and the LP tables from
`signoff sim signoff/peak_null.toml budget_lp --corner tt` (both run `build/venv/bin/python -m peaknull.budget`).
`make budget` runs both and types out this file with `build/venv/bin/python -m peaknull.budget_doc`.
"""

TAIL = """
## Reading the budget

- M2 is the largest noise term in both modes, once the boost and the cancellation have taken M1 down
  to a few percent of F - 1 in HG below 4 GHz. More M2 current is the direct way to a lower noise
  figure.
- RL1 is the second term in HG up to 4 GHz. At 6 GHz in HG M1's residue and the summing stage come
  ahead of it, because rho lags by about 66 degrees at 4 GHz and the cancellation is partial.
- In LP the summing stage and the buffer grow toward 6 GHz, where the summing node has lost about half
  of its 2 GHz gain. The buffer on its choke gains 0.66 to 0.93 into 50 ohm in LP and 0.97 to 1.36 in
  HG.
- The dividers onto M2, M3b and M5 pass 0.90 to 0.96 in both modes.
"""


def figures(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?)", line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def table(values, rows, key, total_rows):
    try:
        lines = ["| | " + " | ".join(f"{f} GHz" for f in FREQUENCIES) + " |", "|---|---|---|---|"]
        for name, label in rows:
            lines.append(f"| {label} | " + " | ".join(f"{values[key.format(name, f)]:.3f}" for f in FREQUENCIES) + " |")
        for label, pattern, digits in total_rows:
            lines.append(f"| {label} | " + " | ".join(f"{values[pattern.format(f)]:.{digits}f}" for f in FREQUENCIES) + " |")
    except KeyError as missing:
        raise SystemExit(f"budget_doc: the log has no figure {missing}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("hg_log")
    parser.add_argument("lp_log")
    parser.add_argument("--out", default="doc/budget.md")
    arguments = parser.parse_args(argv)
    logs = {"HG": figures(arguments.hg_log), "LP": figures(arguments.lp_log)}
    parts = [HEAD]
    for mode, values in logs.items():
        parts.append(f"\n## Gain in {mode}\n\n" + table(values, STAGES, "gain_{}_{}g", [("S21 (dB)", "s21_{}g_db", 1)]) + "\n")
    for mode, values in logs.items():
        parts.append(f"\n## Noise in {mode}\n\n" + table(values, GROUPS, "f_{}_{}g",
                                                           [("noise factor F", "f_total_{}g", 2), ("noise figure (dB)", "nf_{}g_db", 2)]) + "\n")
    parts.append(TAIL)
    Path(arguments.out).write_text("".join(parts))


if __name__ == "__main__":
    main()
