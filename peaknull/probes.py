"""The model's block parameters, read from the whole amplifier's own ngspice run at its block nodes."""

import math
import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from . import model, netlist, trim

MOS_PARAMETERS = ("ids", "gm", "gmb", "gds", "cgs", "cgd", "cgb", "cgsol", "cgdol", "cjs", "cjd", "csb", "cdb", "sid")
TRIM_PARAMETERS = ("ids", "gm")
MARK = "model_probe_code"
FILE = "probes.txt"
PRINT_WIDTH = 12             # vectors per print line
VALUE = re.compile(r"^@(\S+)\[(\w+)\]\s*=\s*(\S+)\s*$")

# Transistors by gate and channel nodes, as model node names
TRANSISTORS = {
    "m1": ("sg13_lv_nmos", "g1", {"d1", "x"}, ("d1", "g1", "x")),
    "m2": ("sg13_lv_nmos", "g2", {"d2", "gnd"}, ("d2", "g2", "gnd")),
    "m3a": ("sg13_lv_nmos", "g3a", {"vdd", "sum"}, ("gnd", "g3a", "sum")),
    "m3b": ("sg13_lv_nmos", "g3", {"sum", "gnd"}, ("sum", "g3", "gnd")),
    "m5": ("sg13_lv_nmos", "g5", {"d5", "gnd"}, ("d5", "g5", "gnd")),
    "sw1": ("sg13_lv_pmos", None, {"mid1", "ld1"}, ("mid1", "gnd", "ld1")),
    "sw2": ("sg13_lv_pmos", None, {"mid2", "ld2"}, ("mid2", "gnd", "ld2")),
}
NAMED_NETS = {"x": "rfin", "out": "rfout"}
SHORT_NETS = ("nls", "g1", "d1", "ld1", "npk1", "g2", "d2", "ld2", "npk2", "g3a", "g3", "sum", "g5", "npk5")


@dataclass
class Blocks:
    nets: dict              # model node: flattened net
    transistors: dict       # role: [Element]
    resistors: dict         # role: Element (kit resistors)
    passives: list          # MIMs, wiring capacitors, lumped inductors and resistors on model nodes

    def node(self, net):
        """Model node of a flattened net; supplies, bias lines and the rest are AC ground."""
        name = self.reverse.get(net, model.GROUND)
        return name if name in model.NODES else model.GROUND

    @property
    def reverse(self):
        return {net: name for name, net in self.nets.items()}


def find(elements):
    """The signal path's parts, by the nodes that they sit on."""
    nets = {net for element in elements for net in element.nodes}
    found = dict(NAMED_NETS)
    for short in SHORT_NETS:
        hits = sorted(net for net in nets if net.rsplit(".", 1)[-1] == short)
        if len(hits) != 1:
            raise ValueError(f"net {short}: {len(hits)} matches {hits[:4]}")
        found[short] = hits[0]
    found["d5"] = _one(net for net in nets if net.rsplit(".", 1)[-1] == "ld5")
    found["vdd"] = "vdd"
    kit_resistors = [element for element in elements if element.cell in ("rppd", "rsil")]

    # loads: the lower segment is the one resistor on the drain, the upper one joins it to the port
    resistors = {}
    for stage in ("1", "2"):
        drain, port = found["d" + stage], found["ld" + stage]
        lower = _one(item for item in kit_resistors if drain in item.nodes[:2])
        middle = _one(node for node in lower.nodes[:2] if node != drain)
        upper = _one(item for item in kit_resistors if set(item.nodes[:2]) == {middle, port})
        found["mid" + stage] = middle
        resistors[f"rl{stage}a"], resistors[f"rl{stage}b"] = lower, upper

    # gate bias resistors, and the buffer's feedback resistor, DC-blocked from M5's drain
    for gate in ("g1", "g2", "g3", "g3a"):
        resistors["r" + gate] = _one(item for item in kit_resistors if found[gate] in item.nodes[:2])
    mims = [element for element in elements if element.cell == "cap_cmim"]
    on_g5 = [item for item in kit_resistors if found["g5"] in item.nodes[:2]]
    for item in on_g5:
        far = _one(node for node in item.nodes[:2] if node != found["g5"])
        if any(set(mim.nodes[:2]) == {far, found["d5"]} for mim in mims):
            resistors["rf"], found["rf"] = item, far
        else:
            resistors["rg5"] = item
    if "rf" not in resistors or "rg5" not in resistors:
        raise ValueError(f"g5: {len(on_g5)} resistors, no feedback resistor and bias resistor pair")

    blocks = Blocks(found, {}, resistors, [])
    for role, (cell, gate, channel, _) in TRANSISTORS.items():
        members = [element for element in elements if element.cell == cell
                   and (gate is None or element.nodes[1] == found[gate])
                   and {_node(found, net) for net in (element.nodes[0], element.nodes[2])} == channel]
        if not members:
            raise ValueError(f"no transistor for {role}")
        blocks.transistors[role] = members
    model_nets = set(blocks.nets.values()) - {"vdd"}
    blocks.passives = [element for element in elements
                       if element.cell in ("cap_cmim", "c", "l", "r") and model_nets & set(element.nodes)]
    return blocks


def control_lines(blocks, code):
    """ngspice lines that print every probed value after an operating point at ``code``."""
    untrimmed = code == trim.UNTRIMMED_CODE
    wanted = []
    for role, members in blocks.transistors.items():
        if untrimmed or role == "m2":
            names = MOS_PARAMETERS if untrimmed else TRIM_PARAMETERS
            wanted += [f"@{member.device}[{name}]" for member in members for name in names]
    if untrimmed:
        wanted += [f"@{item.device}[r_dc]" for item in blocks.resistors.values()]
        wanted += [f"@{item.device}[capacitance]" for item in blocks.passives if item.cell == "cap_cmim"]
    # Into a file of their own: in the log, ngspice's notes on stderr can split a printed line.
    lines = ["op", f"echo {MARK} {code} >> {FILE}"]
    lines += [f"print {' '.join(wanted[start:start + PRINT_WIDTH])} >> {FILE}"
              for start in range(0, len(wanted), PRINT_WIDTH)]
    return lines


def read(path):
    """{code: {(device, parameter): value}} from the probe prints of one ngspice run."""
    return read_marked(path, MARK, VALUE)


def read_marked(path, mark, pattern):
    """{code: {key: value}} from lines printed under 'mark CODE' lines, for every code.

    Each other line must match ``pattern``, whose last group is the value and whose other groups
    (lowered) make the key: a tuple of them, or the one group alone.
    """
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise ValueError(f"{path}: cannot read ({problem})") from problem
    values = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == mark:
            current = int(words[1])
            if current in values:
                raise ValueError(f"{path}: code {current} printed twice")
            values[current] = {}
            continue
        if not words:
            continue
        match = pattern.match(line.strip())
        if not match or current is None:
            raise ValueError(f"{path}: line not understood: {line.strip()[:80]}")
        *names, number = match.groups()
        try:
            value = float(number)
        except ValueError:
            raise ValueError(f"{path}: value is not a number: {line.strip()}") from None
        key = tuple(name.lower() for name in names)
        values[current][key if len(key) > 1 else key[0]] = value
    if sorted(values) != list(trim.CODES):
        raise ValueError(f"{path}: values for codes {sorted(values)}, not 0..7")
    return values


def parameters(blocks, values, temp):
    """The model's parameters at the untrimmed code, with M2's current at every code."""
    untrimmed = values[trim.UNTRIMMED_CODE]

    def get(table, device, name):
        try:
            return table[(device.lower(), name)]
        except KeyError:
            raise ValueError(f"probe missing: @{device}[{name}]") from None

    devices = {}
    for role, members in blocks.transistors.items():
        total = defaultdict(float)
        for member in members:
            for name in MOS_PARAMETERS:
                total[name] += get(untrimmed, member.device, name)
        drain, gate, source = TRANSISTORS[role][3]
        devices[role] = model.Device(
            drain=drain, gate=gate, source=source, gm=total["gm"], gmb=total["gmb"], gds=total["gds"],
            cgs=total["cgs"] + total["cgsol"], cgd=total["cgd"] + total["cgdol"], cgb=total["cgb"],
            cdb=total["cjd"] + total["cdb"], csb=total["cjs"] + total["csb"], sid=total["sid"],
            ids=abs(total["ids"]))

    resistors = {}
    for role, item in blocks.resistors.items():
        first, second = (blocks.node(net) for net in item.nodes[:2])
        resistors[role] = (first, second, get(untrimmed, item.device, "r_dc"))
    capacitors = defaultdict(float)
    inductors = {}
    for item in blocks.passives:
        first, second = (blocks.node(net) for net in item.nodes[:2])
        if first == second:
            continue
        if item.cell == "cap_cmim":
            capacitors[tuple(sorted((first, second)))] += get(untrimmed, item.device, "capacitance")
        elif item.cell == "c":
            capacitors[tuple(sorted((first, second)))] += item.value
        elif item.cell == "l":
            inductors[item.path.rsplit(".", 1)[-1]] = (first, second, item.value)
        elif item.value < 1e9:      # the extraction's floating-net resistors are left out
            resistors[item.path.rsplit(".", 1)[-1]] = (first, second, item.value)

    current = {code: sum(abs(get(values[code], member.device, "ids")) for member in blocks.transistors["m2"])
               for code in trim.CODES}
    gm = {code: sum(get(values[code], member.device, "gm") for member in blocks.transistors["m2"])
          for code in (0, 7)}
    if current[7] == current[0] or min(gm.values()) <= 0:
        raise ValueError("M2's current or gm does not move between codes 0 and 7")
    exponent = math.log(gm[7] / gm[0]) / math.log(current[7] / current[0])
    return model.Parameters(temp=temp, devices=devices, resistors=resistors, capacitors=dict(capacitors),
                            inductors=inductors, trim_current=current, gm_exponent=exponent).check()


def _node(found, net):
    for name, value in found.items():
        if value == net:
            return name
    return "gnd" if net == "0" else net


def _one(items):
    items = list(items)
    if len(items) != 1:
        raise ValueError(f"expected one match, found {len(items)}")
    return items[0]
