"""Types out doc/records.md from a make records run folder."""

import argparse
import re
import sys
from pathlib import Path

from . import runs, trim

HEAD = """# Long records

These records come from the model (`peaknull/model.py`) with its parameters probed at each corner on
the extracted core, and from the extracted core itself for the Touchstone files. They are run outside
CI by `{command}` (benches in `benches/records/records.toml`), and this file is typed out by
`build/venv/bin/python -m peaknull.records_doc`. The model's pick is marked with an asterisk.
"""


def code_table(values, path, mode, corner):
    picked = int(runs.number(values, f"model_code_{mode}", path))
    lines = [f"### {mode.upper()}, {corner}", "",
             "| code | S21 min (dB) | noise figure max (dB) | noise figure at 4 GHz (dB) |",
             "|---|---|---|---|"]
    for code in trim.CODES:
        row = [runs.number(values, f"{name}_code{code}_{mode}", path)
               for name in ("s21_min_db", "nf_max_db", "nf_4g_db")]
        mark = "*" if code == picked else ""
        lines.append(f"| {code}{mark} | {row[0]:.2f} | {row[1]:.2f} | {row[2]:.2f} |")
    return lines + [""]


def touchstone_table(run):
    lines = ["## Touchstone files", "",
             "Each corner and mode is written as `build/records/touchstone/peak_null_MODE_CORNER_codeK.s2p` "
             "(not committed), with the 100 fF pads at both ports and the noise parameters referred to 290 K. "
             "The check column is the largest difference over 2 to 6 GHz between the 50-ohm noise figure "
             "computed from the file's noise parameters and the `.noise` run on the same netlist.", "",
             "| mode | corner | code | S21 at 4 GHz (dB) | NFmin at 4 GHz (dB) | NF 50 ohm at 4 GHz (dB) | check (dB) |",
             "|---|---|---|---|---|---|---|"]
    for mode in runs.MODES:
        for corner in runs.CORNERS:
            folder = runs.folder(run, f"touchstone_{mode}", corner)
            files = sorted(folder.glob("*.s2p"))
            if len(files) != 1:
                raise ValueError(f"{folder}: expected one .s2p file, found {len(files)}")
            path = folder / "command.log"
            values = runs.log_values(path)
            code = files[0].stem.rsplit("code", 1)[-1]
            figures = [runs.number(values, name, path)
                       for name in ("s21_4g_db", "nfmin_4g_db", "nf50_4g_db", "nf50_error_db")]
            lines.append(f"| {mode.upper()} | {corner} | {code} | {figures[0]:.2f} | {figures[1]:.2f} | "
                         f"{figures[2]:.2f} | {figures[3]:.1e} |")
    return lines + [""]


DEVICES = {"m1": "M1", "m2": "M2", "m3a": "M3a", "m3b": "M3b", "m5": "M5"}


def power(values, text, name):
    """A figure in dBm, or the reason that the log gives for having none."""
    if name in values:
        return f"{runs.number(values, name, 'distortion log'):.2f} dBm"
    reason = next((line.split(":", 1)[1].strip() for line in text.splitlines()
                   if line.startswith(name.removesuffix("_dbm") + ":")), None)
    if reason is None:
        raise ValueError(f"distortion log: no {name} and no reason for its absence")
    return f"none ({reason})"


def linearity(run):
    """The model's HG IIP3 at its pick and at code 4, beside the transistors' two tones at code 4."""
    path = runs.folder(run, "distortion", "tt") / "command.log"
    values = runs.log_values(path)
    text = path.read_text()
    two_tone = runs.folder(run, "iip3", "tt") / "post.log"
    measured = runs.number(runs.log_values(two_tone), "iip3_dbm", two_tone)
    found = re.search(r"^hg at code (\d), per tone$", text, re.M)
    if not found:
        raise ValueError(f"{path}: no line 'hg at code N, per tone'")
    lines = ["## Linearity at tt", "",
             "The model's IIP3 comes from the third-order coefficients of each signal-path device's swept "
             "curve, carried through the model's network (`peaknull/distortion.py`, bench distortion). The "
             "transistors' figure is the iip3 bench: two -30 dBm tones at 4.00 and 4.08 GHz, HG, code 4, "
             "on the extracted core.", "",
             "| mode | code | model IIP3 | largest third-order part |",
             "|---|---|---|---|"]
    for tag, code in (("hg", found[1]), ("hg_code4", "4")):
        shares = {role: runs.number(values, f"im3_share_{role}_{tag}", path) for role in DEVICES}
        leader = max(shares, key=shares.get)
        lines.append(f"| HG | {code} | {power(values, text, f'iip3_model_{tag}_dbm')} | {DEVICES[leader]}, "
                     f"{100 * shares[leader]:.0f}% |")
    model_code4 = runs.number(values, "iip3_model_hg_code4_dbm", path)
    side = "above" if model_code4 > measured else "under"
    lines += ["", f"The transistors read IIP3 = {measured:.2f} dBm (HG, code 4), so the model's figure at that "
              f"code lies {abs(model_code4 - measured):.2f} dB {side} theirs. The model's 1 dB compression "
              "point and its LP figures are not given: on the transistors the gain falls from the smallest "
              "input while the supply current rises under the tone, a bias shift that the model leaves out, "
              "and no transistor two-tone run checks LP.", ""]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the out folder of make records")
    parser.add_argument("--command", default="make records")
    arguments = parser.parse_args(argv)
    try:
        lines = [HEAD.format(command=arguments.command), "## S21 and noise figure against code (model)", "",
                 "S21 is the least and the noise figure the largest over 2 to 6 GHz. Each code's full curves are "
                 "in `build/records/spec/model_records/CORNER/model_MODE.csv`.", ""]
        for mode in runs.MODES:
            for corner in runs.CORNERS:
                path = runs.folder(arguments.run, "model_records", corner) / "command.log"
                lines += code_table(runs.log_values(path), path, mode, corner)
        lines += linearity(arguments.run)
        lines += touchstone_table(arguments.run)
    except ValueError as problem:
        sys.exit(f"records_doc: {problem}")
    print("\n".join(lines).rstrip())


if __name__ == "__main__":
    main()
