"""Wiring capacitance on the core's RF nodes: the extraction's against the schematic's estimate."""

import argparse
import os
import re
import sys
from pathlib import Path

NETS = ("x", "d1", "d2", "sum")

# The wire loads that the leaf schematics carried until the core was drawn, in fF
ESTIMATES = {"x": 51.0, "d1": 14.0, "d2": 32.0, "sum": 10.0}
SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnum]?)f?$", re.I)


def farads(text):
    """A SPICE capacitance such as 12.5f, 3e-15 or 0.2p, in farads."""
    match = VALUE.match(text.strip())
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    number, prefix = match.groups()
    prefix = prefix.lower()
    if prefix == "meg":
        raise ValueError(f"not a capacitance: {text!r}")
    return float(number) * SCALES[prefix]


def subcircuits(text):
    """{name: (ports, body lines)} of a SPICE netlist, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    found = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f".subckt {words[1]} inside .subckt {current}")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends with no .subckt")
            current = None
        elif current is not None:
            found[current][1].append(words)
    if current is not None:
        raise ValueError(f".subckt {current} has no .ends")
    return found


def capacitors(cells, cell, nets=None, prefix=""):
    """[(node, node, farads)] of every capacitor in cell, subcircuits flattened, on its own nets.

    An inner net of a subcircuit instance becomes instance/net.
    """
    if cell not in cells:
        raise ValueError(f"no .subckt {cell}")
    ports, body = cells[cell]
    names = dict(zip(ports, nets or ports))

    def net(node):
        return names.get(node.lower(), prefix + node.lower())

    found = []
    for words in body:
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise ValueError(f"short capacitor line: {' '.join(words)}")
            value = next((word.split("=", 1)[1] for word in words[3:] if word.lower().startswith("c=")),
                         words[3])
            nodes = [net(node) for node in words[1:3]]
            found.append((*nodes, farads(value)))
        elif kind == "x":
            plain = [word for word in words[1:] if "=" not in word]
            child = plain[-1].lower()
            if child not in cells:
                continue
            child_ports = cells[child][0]
            if len(plain) - 1 != len(child_ports):
                raise ValueError(f"{words[0]}: {len(plain) - 1} nodes for {len(child_ports)} ports of {child}")
            outer = [net(node) for node in plain[:-1]]
            found.extend(capacitors(cells, child, outer, f"{prefix}{words[0].lower()}/"))
    return found


def totals(netlist, cell, nets=NETS):
    """{net: total capacitance in fF of every capacitor with a plate on it} in cell of netlist."""
    path = Path(netlist)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise ValueError(f"{path}: cannot read ({problem})") from problem
    found = capacitors(subcircuits(text), cell.lower())
    if not found:
        raise ValueError(f"{path}: no capacitor in {cell}")
    sums = {net: 0.0 for net in nets}
    for first, second, value in found:
        for net in {first, second}:
            if net in sums:
                sums[net] += value * 1e15
    return sums


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default="lna_core")
    args = parser.parse_args(argv)
    if not args.extracted:
        parser.error("no extracted netlist: give --extracted or set SIGNOFF_NETLIST")
    try:
        wired = totals(args.extracted, args.cell)
    except ValueError as problem:
        print(f"wires: {problem}", file=sys.stderr)
        return 1
    for net in NETS:
        print(f"wire_{net}_ff = {wired[net]:.2f}")
        print(f"estimate_{net}_ff = {ESTIMATES[net]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
