"""Gain and noise budget of the whole amplifier at code 4, node by node and device by device."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import spbench, spice

FREQUENCIES = (2e9, 4e9, 6e9)

# Each gain step is the ratio of two nodes at the same frequency. The source is 1 V open-circuit,
# so the input step is 2 v(rfin) and S21 is 2 v(rfout).
STAGES = (
    ("cg", "v(rfin)", "v(xdut.xcore.d1)"),
    ("cs_divider", "v(rfin)", "v(xdut.xcore.g2)"),
    ("cs", "v(xdut.xcore.g2)", "v(xdut.xcore.d2)"),
    ("sum_divider", "v(xdut.xcore.d2)", "v(xdut.xcore.g3)"),
    ("sum", "v(rfin)", "v(xdut.sum)"),
    ("buf_divider", "v(xdut.sum)", "v(xdut.xbuf.g5)"),
    ("buf", "v(xdut.xbuf.g5)", "v(rfout)"),
)
NODES = tuple(dict.fromkeys(node for _, low, high in STAGES for node in (low, high)))

# Noise sources, grouped by the block and role that they belong to. The first match wins.
# The groups need device names, so the budget runs on the schematic (--schematic): the
# extracted core renumbers its devices.
GROUPS = (
    ("source", r"^rsource"),
    ("m1", r"xcg\.xm1\."),
    ("rl1", r"xcg\.(xrl1|xmsw1)"),
    ("rg1", r"xcg\.xrg1\."),
    ("m2", r"xcs\.xm2\["),
    ("rl2", r"xcs\.(xrl2|xmsw\.)"),
    ("m2_bias", r"xcs\."),
    ("ls", r"xdut\.rls"),
    ("peaking", r"xdut\.rpk"),
    ("sum", r"xsum\."),
    ("buf", r"xbuf\."),
    ("bias", r"x(bias|trim)\."),
)


def deck(mode, header, netlist, temp):
    """The bench deck of spbench at code 4, with AC and per-device noise runs in place of its loop."""
    text = spbench.deck(mode, header, netlist, temp)
    head = text[:text.index(".control")]
    return head + "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        "alterparam b0=0", "alterparam b1=0", "alterparam b2=1",
        "alterparam zport=50", "alterparam rseries=1m", "alterparam ain=1",
        "reset",
        f"ac lin {len(FREQUENCIES)} {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}",
        f"wrdata gain.txt {' '.join(NODES)}",
        "alterparam zport=1m", "alterparam rseries=50",
        "reset",
        f"noise v(rfout) vin lin {len(FREQUENCIES)} {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g} 1",
        "setplot previous",
        "set filetype=ascii",
        "write terms.raw",
        ".endc", ".end", "",
    ])


def terms(path):
    """{device: output noise density at each frequency} from an ASCII raw file of a noise plot.

    ngspice writes a device's total and then its parts (name_thermal, name_idid and so on);
    only the totals are kept.
    """
    text = Path(path).read_text()
    try:
        count = int(re.search(r"^No\. Points:\s*(\d+)", text, re.M)[1])
        listing = re.split(r"^Variables:\s*$", text, flags=re.M)[1].split("Values:")
        names = [line.split()[1] for line in listing[0].strip().splitlines()]
    except (TypeError, IndexError, ValueError) as problem:
        raise ValueError(f"{path}: not an ASCII raw file of a noise run") from problem
    values = listing[1].split()
    table = []
    position = 0
    for _ in range(count):
        if position >= len(values) or not values[position].isdigit():
            raise ValueError(f"{path}: point index missing")
        table.append([float(word) for word in values[position + 1:position + 1 + len(names)]])
        position += 1 + len(names)
    if position != len(values) or any(len(row) != len(names) for row in table):
        raise ValueError(f"{path}: values do not fit {len(names)} variables and {count} points")
    columns = dict(zip(names, np.array(table).T))
    if "onoise_spectrum" not in columns:
        raise ValueError(f"{path}: no onoise_spectrum in the noise plot")
    kept = [name for name in columns if name.startswith("onoise_")
            and not any(name.startswith(other + "_") for other in columns if other != name)]
    return {name: columns[name] for name in kept}


def grouped(density):
    """Noise factor share of each group: its output power over the source's."""
    source = density.pop("onoise_rsource")
    total = density.pop("onoise_spectrum")
    shares = {name: np.zeros_like(source) for name, _ in GROUPS if name != "source"}
    shares["other"] = np.zeros_like(source)
    for device, value in density.items():
        name = device[len("onoise_"):]
        group = next((group for group, pattern in GROUPS if re.search(pattern, name)), "other")
        shares[group] += value**2 / source**2
    return shares, total**2 / source**2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("hg", "lp"))
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        path = folder / f"budget_{arguments.mode}.sp"
        path.write_text(deck(arguments.mode, header, netlist, temp))
        spice.run(path, folder, 10)
        gain = spice.read_wrdata(folder / "gain.txt", NODES)
        shares, factor = grouped(terms(folder / "terms.raw"))
    except (KeyError, ValueError, RuntimeError) as problem:
        sys.exit(f"budget: {problem}")

    for index, frequency in enumerate(FREQUENCIES):
        tag = f"{frequency / 1e9:.0f}g"
        for name, low, high in STAGES:
            print(f"gain_{name}_{tag} = {abs(gain[high][index] / gain[low][index]):.4f}")
        print(f"gain_input_{tag} = {abs(2 * gain['v(rfin)'][index]):.4f}")
        print(f"s21_{tag}_db = {20 * np.log10(abs(2 * gain['v(rfout)'][index])):.3f}")
        for name, share in shares.items():
            print(f"f_{name}_{tag} = {share[index]:.4f}")
        print(f"f_total_{tag} = {factor[index]:.4f}")
        print(f"nf_{tag}_db = {10 * np.log10(factor[index]):.3f}")


if __name__ == "__main__":
    main()
