"""Gain and noise budget of the whole amplifier at code 4, node by node and device by device."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import netlist, probes, spbench, spice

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

# Noise sources of the schematic cells, grouped by block and role; the first match wins. The
# extracted core renumbers its devices, so they are grouped by the nets that they sit on (ROLES).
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


# The model's parts of the signal path (probes' roles, and the lumped resistors), by budget group
ROLES = {"m1": "m1", "m2": "m2", "rl1a": "rl1", "rl1b": "rl1", "sw1": "rl1", "rl2a": "rl2", "rl2b": "rl2",
         "sw2": "rl2", "rg1": "rg1", "rg2": "m2_bias", "m3a": "sum", "m3b": "sum", "rg3": "sum",
         "rg3a": "sum", "m5": "buf", "rf": "buf", "rg5": "buf", "rls": "ls", "rpk1": "peaking",
         "rpk2": "peaking", "rpk5": "peaking"}
TRIM_NETS = ("itrim", "vbpt", "code0", "code1", "code2")


def device_groups(elements):
    """{ngspice device name: group} of every kit device in the drawn core and the buffer."""
    blocks = probes.find(elements)
    found = {}
    for role, members in blocks.transistors.items():
        found.update({member.device: ROLES[role] for member in members})
    for role, item in blocks.resistors.items():
        found[item.device] = ROLES[role]
    # The rest of the core is M2's bias (M2r and its replica load) or the trim
    for element in elements:
        if element.cell in netlist.KIT_DEVICES and element.device not in found and ".xcore." in element.path:
            nets = {net.rsplit(".", 1)[-1] for net in element.nodes}
            trim = nets & set(TRIM_NETS) or any(net.startswith("xtrim") for net in nets)
            found[element.device] = "bias" if trim else "m2_bias"
    return found


def grouped(density, groups=None):
    """Noise factor share of each group: its output power over the source's.

    ``groups`` names the group of a device by its ngspice name; the rest go by GROUPS.
    """
    groups = groups or {}
    source = density.pop("onoise_rsource")
    total = density.pop("onoise_spectrum")
    shares = {name: np.zeros_like(source) for name, _ in GROUPS if name != "source"}
    shares["other"] = np.zeros_like(source)
    for device, value in density.items():
        name = device[len("onoise_"):]
        group = groups.get(name) or next((group for group, pattern in GROUPS if re.search(pattern, name)), "other")
        shares[group] += value**2 / source**2
    return shares, total**2 / source**2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("hg", "lp"))
    arguments = parser.parse_args(argv)
    try:
        bench = spice.environment("budget")
        folder, header, netlist_path, temp = bench.folder, bench.header, bench.netlist, bench.temp
        path = folder / f"budget_{arguments.mode}.sp"
        path.write_text(deck(arguments.mode, header, netlist_path, temp))
        spice.run(path, folder, 10)
        gain = spice.read_wrdata(folder / "gain.txt", NODES)
        groups = device_groups(netlist.read([netlist_path, spbench.TOP]))
        shares, factor = grouped(terms(folder / "terms.raw"), groups)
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
