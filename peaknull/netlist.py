"""Flattened view of the whole amplifier's netlist: every element with its nodes, by ngspice's names."""

from dataclasses import dataclass, field
from pathlib import Path

from .wires import farads, subcircuits

# The kit's devices, with the name of the model instance inside each subcircuit
KIT_DEVICES = {
    "sg13_lv_nmos": "n.{path}.nsg13_lv_nmos",
    "sg13_lv_pmos": "n.{path}.nsg13_lv_pmos",
    "rppd": "n.{path}.nr1",
    "rsil": "n.{path}.nr1",
    "cap_cmim": "c.{path}.c1",
}
TOP_NETS = ("rfin", "rfout", "vdd", "0", "iref", "mode", "code0", "code1", "code2")
SCALES = {"meg": 1e6, "g": 1e9, "t": 1e12, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


@dataclass
class Element:
    path: str                   # ngspice instance path, for example xdut.xcore.x4
    cell: str                   # kit subcircuit, or c, r, l for a plain element
    nodes: tuple                # flattened node names
    value: float = 0.0          # plain elements only
    params: dict = field(default_factory=dict)

    @property
    def device(self):
        """ngspice's name of the model instance, for @device[parameter]."""
        return KIT_DEVICES[self.cell].format(path=self.path)


def number(text):
    """A SPICE number such as 3.75n, 9.42, 2e-15 or 1meg."""
    word = text.strip().lower()
    for suffix in sorted(SCALES, key=len, reverse=True):
        if word.endswith(suffix) and word[:-len(suffix)]:
            try:
                return float(word[:-len(suffix)]) * SCALES[suffix]
            except ValueError:
                break
    try:
        return float(word)
    except ValueError:
        raise ValueError(f"not a SPICE number: {text!r}") from None


def flatten(texts, top="peak_null", instance="xdut", nets=TOP_NETS):
    """Every element of ``top`` instantiated as ``instance`` on ``nets``, subcircuits expanded.

    ``texts`` are netlist texts whose subcircuits together define ``top``. An inner net is
    named as ngspice names it (xdut.xcore.d1); a port takes the outer net's name.
    """
    cells = {}
    for text in texts:
        cells.update(subcircuits(text))
    if top not in cells:
        raise ValueError(f"no .subckt {top}")
    found = []
    _expand(cells, top, instance, list(nets), found)
    return found


def read(paths, **keywords):
    texts = []
    for path in paths:
        try:
            texts.append(Path(path).read_text())
        except (OSError, UnicodeDecodeError) as problem:
            raise ValueError(f"{path}: cannot read ({problem})") from problem
    return flatten(texts, **keywords)


def _expand(cells, cell, path, outer, found):
    ports, body = cells[cell]
    if len(ports) != len(outer):
        raise ValueError(f"{path}: {len(outer)} nodes for {len(ports)} ports of {cell}")
    names = dict(zip(ports, outer))

    def net(node):
        node = node.lower()
        if node in ("0", "gnd"):
            return "0"
        return names.get(node, f"{path}.{node}")

    for words in body:
        name = words[0].lower()
        kind = name[0]
        if kind in "crl":
            if len(words) < 4:
                raise ValueError(f"{path}: short line {' '.join(words)}")
            text = next((word.split("=", 1)[1] for word in words[3:] if word.lower().startswith(kind + "=")),
                        words[3])
            value = farads(text) if kind == "c" else number(text)
            found.append(Element(f"{path}.{name}", kind, tuple(net(node) for node in words[1:3]), value))
        elif kind == "x":
            plain = [word for word in words[1:] if "=" not in word]
            child = plain[-1].lower()
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            nodes = [net(node) for node in plain[:-1]]
            if child in cells:
                _expand(cells, child, f"{path}.{name}", nodes, found)
            elif child in KIT_DEVICES:
                found.append(Element(f"{path}.{name}", child, tuple(nodes), params=params))
            else:
                raise ValueError(f"{path}.{name}: unknown subcircuit {child}")
        elif kind in "vie":
            continue
        else:
            raise ValueError(f"{path}: element {words[0]} is not understood")
