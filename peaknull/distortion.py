"""IIP3 and 1 dB compression of the model at 4 GHz, from each transistor's cubic term on the linear network."""

import argparse
import csv
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import model, netlist, probes, spbench, spice, trim

ROLES = ("m1", "m2", "m3a", "m3b", "m5")
MODES = ("hg", "lp")
CELL = "sg13_lv_nmos"
MARK = "distortion_code"
FILE = "operating.txt"
SWEEP_SPAN = 0.06            # V either side of the operating vgs
SWEEP_STEP = 0.001
FIT_DEGREE = 5
A1_TOLERANCE = 0.05          # a1 against the summed gm
COMPRESSION_DB = 1.0
TABLE_DBM = range(-40, 1)
PRINTED_DBM = range(-40, 1, 5)
VALUE = re.compile(r"^(\S+)\s*=\s*(\S+)$")


@dataclass
class Polynomial:
    """id = i0 + a1 v + a2 v^2 + a3 v^3 in the gate-source voltage offset v."""
    i0: float
    a1: float
    a2: float
    a3: float

    def scaled(self, count):
        return Polynomial(self.i0 * count, self.a1 * count, self.a2 * count, self.a3 * count)


@dataclass
class Copy:
    """A standalone kit device held at one role's terminal voltages, as one of its members."""
    name: str
    role: str
    code: int
    geometry: dict          # w l ng, as the member's instance gives them
    count: int              # members of the role, each a copy of this one
    voltages: dict          # drain gate source bulk, V
    gm: float               # the role's summed gm in the amplifier's run

    @property
    def vgs(self):
        return self.voltages["gate"] - self.voltages["source"]


# ROLE TERMINALS
def terminals(blocks, role):
    """Drain, gate, source and bulk nets of a role, its drain being the channel end off the model's source."""
    source_node = probes.TRANSISTORS[role][3][2]
    found = set()
    for member in blocks.transistors[role]:
        first, gate, second, bulk = member.nodes
        if blocks.node(first) == source_node:
            first, second = second, first
        if blocks.node(second) != source_node or blocks.node(first) == source_node:
            raise ValueError(f"{role}: {member.path} has no channel end on node {source_node}")
        found.add((first, gate, second, bulk))
    if len(found) != 1:
        raise ValueError(f"{role}: members sit on {len(found)} different sets of nets")
    return dict(zip(("drain", "gate", "source", "bulk"), found.pop()))


def geometry(blocks, role):
    """One member's w, l and ng, and the number of such members; every member must be alike."""
    shapes = set()
    count = 0
    for member in blocks.transistors[role]:
        if member.cell != CELL:
            raise ValueError(f"{role}: {member.path} is {member.cell}, not {CELL}")
        shape = tuple(member.params.get(name, "1").lower() for name in ("w", "l", "ng"))
        shapes.add(shape)
        count += round(netlist.number(member.params.get("m", "1")))
    if len(shapes) != 1:
        raise ValueError(f"{role}: members differ in geometry {sorted(shapes)}")
    return dict(zip(("w", "l", "ng"), shapes.pop())), count


# OPERATING POINT
def operating_lines(blocks, code):
    """ngspice lines, after the probes' op at ``code``, that print every role's terminal voltages and gm."""
    wanted = []
    for role in ROLES:
        wanted += [f"v({net})" for net in terminals(blocks, role).values() if net != "0"]
        wanted += [f"@{member.device}[gm]" for member in blocks.transistors[role]]
    wanted = list(dict.fromkeys(wanted))
    lines = [f"echo {MARK} {code} >> {FILE}"]
    lines += [f"print {' '.join(wanted[start:start + probes.PRINT_WIDTH])} >> {FILE}"
              for start in range(0, len(wanted), probes.PRINT_WIDTH)]
    return lines


def read_operating(path):
    """{code: {printed name: value}} from the prints of operating_lines."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise ValueError(f"{path}: cannot read ({problem})") from problem
    values = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == MARK:
            current = int(words[1])
            if current in values:
                raise ValueError(f"{path}: code {current} printed twice")
            values[current] = {}
            continue
        if not words:
            continue
        match = VALUE.match(line.strip())
        if not match or current is None:
            raise ValueError(f"{path}: operating line not understood: {line.strip()[:80]}")
        try:
            values[current][match[1].lower()] = float(match[2])
        except ValueError:
            raise ValueError(f"{path}: operating value is not a number: {line.strip()}") from None
    if sorted(values) != list(trim.CODES):
        raise ValueError(f"{path}: operating points for codes {sorted(values)}, not 0..7")
    return values


def copies(blocks, operating, codes):
    """One standalone copy for every role at every code in ``codes``."""
    made = []
    for code in codes:
        table = operating[code]

        def get(name):
            try:
                return table[name.lower()]
            except KeyError:
                raise ValueError(f"code {code}: no operating print of {name}") from None

        for role in ROLES:
            nets = terminals(blocks, role)
            voltages = {end: 0.0 if net == "0" else get(f"v({net})") for end, net in nets.items()}
            if voltages["drain"] <= voltages["source"]:
                raise ValueError(f"{role} at code {code}: drain not above source")
            shape, count = geometry(blocks, role)
            gm = sum(get(f"@{member.device}[gm]") for member in blocks.transistors[role])
            made.append(Copy(f"{role}_{code}", role, code, shape, count, voltages, gm))
    return made


# DEVICE SWEEP
def sweep_deck(header, made, span=SWEEP_SPAN, step=SWEEP_STEP):
    """One deck that sweeps each copy's gate over +-span around its operating vgs, one file a copy."""
    lines = ["* peak-null device sweeps for the distortion model", f'.include "{header}"', ""]
    for item in made:
        for end, letter in (("drain", "d"), ("gate", "g"), ("source", "s"), ("bulk", "b")):
            lines.append(f"v{letter}_{item.name} {letter}_{item.name} 0 dc {item.voltages[end]:.9g}")
        shape = " ".join(f"{name}={value}" for name, value in item.geometry.items())
        lines.append(f"x_{item.name} d_{item.name} g_{item.name} s_{item.name} b_{item.name} {CELL} {shape}")
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for item in made:
        gate = item.voltages["gate"]
        lines += [
            f"dc vg_{item.name} {gate - span:.9g} {gate + span + step / 2:.9g} {step:g}",
            f"let vgs = v(g_{item.name}) - v(s_{item.name})",
            f"let id = -i(vd_{item.name})",
            f"wrdata sweep_{item.name}.txt vgs id",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path, vgs):
    """Offsets from ``vgs`` and drain currents of one sweep file."""
    table = spice.read_wrdata(path, ["vgs", "id"])
    return table["vgs"] - vgs, table["id"]


def fit(offset, current, span=SWEEP_SPAN):
    """a1..a3 of the drain current about the operating point, by least squares over the sweep.

    The fit runs to fifth order, so that the fourth- and fifth-order curvature over a 60 mV
    swing does not fold into a2 and a3.
    """
    offset = np.asarray(offset, dtype=float)
    current = np.asarray(current, dtype=float)
    if offset.ndim != 1 or offset.shape != current.shape:
        raise ValueError("sweep: voltages and currents differ in shape")
    if offset.size < 2 * FIT_DEGREE + 1:
        raise ValueError(f"sweep: {offset.size} points, at least {2 * FIT_DEGREE + 1} needed")
    if not (np.all(np.isfinite(offset)) and np.all(np.isfinite(current))):
        raise ValueError("sweep: a value is not finite")
    if offset.min() > -0.9 * span or offset.max() < 0.9 * span:
        raise ValueError(f"sweep covers {offset.min():.4f} to {offset.max():.4f} V, not +-{span} V "
                         "about the operating point")
    # Fitted in offset/span for a well-conditioned system, then scaled back
    coefficients = np.polynomial.polynomial.polyfit(offset / span, current, FIT_DEGREE)
    i0, a1, a2, a3 = (coefficients[order] / span ** order for order in range(4))
    return Polynomial(float(i0), float(a1), float(a2), float(a3))


def polynomials(folder, made):
    """Every copy's fit, scaled to its whole role."""
    return {item.name: fit(*read_sweep(folder / f"sweep_{item.name}.txt", item.vgs)).scaled(item.count)
            for item in made}


# WEAK NONLINEARITY
def role_transfers(params, code, frequency=model.TEST_FREQUENCY):
    """G, the output per volt of source EMF, and each role's (H, Z) at one code.

    H is the role's vgs per volt of EMF and Z the output voltage per ampere across the
    role from drain to source.
    """
    solved = model.response(params, frequency, code)
    devices = model.at_code(params, code).devices

    def at(table, node):
        return 0j if node == model.GROUND else complex(table[node])

    transfers = {}
    for role in ROLES:
        device = devices[role]
        transfers[role] = (at(solved["nodes"], device.gate) - at(solved["nodes"], device.source),
                           at(solved["to_out"], device.drain) - at(solved["to_out"], device.source))
    return complex(solved["nodes"]["out"]), transfers


def cubic_terms(transfers, a3):
    """Each role's output per EMF cubed: the two-tone product at 2f1-f2 and the one-tone fundamental.

    The a2 terms that mix back to third order through the network are left out.
    """
    intermod, compression = {}, {}
    for role, (h, z) in transfers.items():
        # A drain current leaves the drain node and enters the source node, so the output sees -Z i
        intermod[role] = -z * 0.75 * a3[role] * h * h * h.conjugate()
        compression[role] = -z * 0.75 * a3[role] * abs(h) ** 2 * h
    return intermod, compression


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def available_dbm(amplitude):
    """Available power of a source of EMF amplitude ``amplitude`` behind RS."""
    return dbm(amplitude ** 2 / (8 * model.RS))


def emf(power_dbm):
    return math.sqrt(8 * model.RS * 1e-3 * 10 ** (power_dbm / 10))


def output_dbm(amplitude):
    return dbm(abs(amplitude) ** 2 / (2 * model.RS)) if amplitude else -math.inf


def iip3_dbm(gain, intermod):
    """Available input power per tone where G A and |IM3| A^3 meet."""
    if intermod == 0:
        return math.inf
    return available_dbm(math.sqrt(abs(gain) / abs(intermod)))


def expands(gain, compression):
    return (gain * compression.conjugate()).real >= 0


def p1db_dbm(gain, compression, drop_db=COMPRESSION_DB):
    """Input power where |G + C A^2| is drop_db below |G|; None where it never falls that far."""
    ratio = 10 ** (-drop_db / 20)
    quadratic = abs(compression) ** 2
    linear = 2 * (gain * compression.conjugate()).real
    constant = abs(gain) ** 2 * (1 - ratio ** 2)
    discriminant = linear ** 2 - 4 * quadratic * constant
    if quadratic == 0 or linear >= 0 or discriminant < 0:
        return None
    squared = (-linear - math.sqrt(discriminant)) / (2 * quadratic)
    return available_dbm(math.sqrt(squared))


def analyse(params, code, a3, frequency=model.TEST_FREQUENCY):
    """Gain, IIP3, P1dB and each role's part at one code."""
    gain, transfers = role_transfers(params, code, frequency)
    intermod, compression = cubic_terms(transfers, a3)
    total_intermod = sum(intermod.values())
    total_compression = sum(compression.values())
    magnitudes = sum(abs(value) for value in intermod.values())
    return {
        "code": code,
        "gain": gain,
        "transfers": transfers,
        "intermod": total_intermod,
        "compression": total_compression,
        "iip3_dbm": iip3_dbm(gain, total_intermod),
        "p1db_dbm": p1db_dbm(gain, total_compression),
        "expands": expands(gain, total_compression),
        "share": {role: abs(value) / magnitudes for role, value in intermod.items()},
        "alone_dbm": {role: iip3_dbm(gain, value) for role, value in intermod.items()},
    }


def table(figures, powers=TABLE_DBM):
    """Output per tone and IM3 against available input power per tone."""
    rows = []
    for power in powers:
        amplitude = emf(power)
        rows.append({
            "pin_dbm": power,
            "pout_linear_dbm": output_dbm(figures["gain"] * amplitude),
            "pout_dbm": output_dbm(figures["gain"] * amplitude + figures["compression"] * amplitude ** 3),
            "im3_dbm": output_dbm(figures["intermod"] * amplitude ** 3),
        })
    return rows


# BENCH
def run_mode(mode, folder, header, netlist_path, temp, blocks, minutes):
    """The amplifier's probes, the device sweeps and the figures of one mode."""
    place = folder / mode
    place.mkdir(exist_ok=True)
    for name in (probes.FILE, FILE):
        (place / name).unlink(missing_ok=True)
    deck = place / f"{mode}.sp"
    deck.write_text(spbench.deck(mode, header, netlist_path, temp,
                                 probes=lambda code: probes.control_lines(blocks, code) + operating_lines(blocks, code)))
    spice.run(deck, place, minutes)
    params = probes.parameters(blocks, probes.read(place / probes.FILE), temp)
    picked = model.pick(params)
    codes = sorted({picked, trim.UNTRIMMED_CODE})

    made = copies(blocks, read_operating(place / FILE), codes)
    sweep = place / "sweep.sp"
    sweep.write_text(sweep_deck(header, made))
    spice.run(sweep, place, minutes)
    fitted = polynomials(place, made)

    results = {}
    for code in codes:
        chosen = [item for item in made if item.code == code]
        checks = {item.role: fitted[item.name].a1 / item.gm for item in chosen}
        figures = analyse(params, code, {item.role: fitted[item.name].a3 for item in chosen})
        figures["a1_gm"] = checks
        figures["a3"] = {item.role: fitted[item.name].a3 for item in chosen}
        results[code] = figures
    return picked, results


def write_table(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["mode", "code", "pin_dbm", "pout_linear_dbm", "pout_dbm", "im3_dbm"])
        for mode, (picked, by_code) in results.items():
            for row in table(by_code[picked]):
                writer.writerow([mode, picked, row["pin_dbm"], *(f"{row[name]:.3f}" for name in
                                                               ("pout_linear_dbm", "pout_dbm", "im3_dbm"))])


def report(mode, picked, by_code):
    for code, figures in by_code.items():
        tag = mode if code == picked else f"{mode}_code{code}"
        for role, ratio in figures["a1_gm"].items():
            print(f"a1_gm_error_{role}_{tag}_pct = {100 * (ratio - 1):.4f}")
        for role, value in figures["a3"].items():
            print(f"a3_{role}_{tag} = {value:.5g}")
        for role, (h, _) in figures["transfers"].items():
            print(f"vgs_per_emf_{role}_{tag} = {abs(h):.3f}")
        print(f"gain_model_{tag}_db = {20 * math.log10(2 * abs(figures['gain'])):.3f}")
        print(f"iip3_model_{tag}_dbm = {figures['iip3_dbm']:.3f}")
        if figures["p1db_dbm"] is not None:
            print(f"p1db_model_{tag}_dbm = {figures['p1db_dbm']:.3f}")
        elif figures["expands"]:
            print(f"p1db_model_{tag}: the cubic term expands the gain, no compression point")
        else:
            print(f"p1db_model_{tag}: the cubic term turns the phase but never takes 1 dB off the gain")
        for role in ROLES:
            print(f"im3_share_{role}_{tag} = {figures['share'][role]:.3f}")
            print(f"iip3_alone_{role}_{tag}_dbm = {figures['alone_dbm'][role]:.3f}")
        leader = max(ROLES, key=lambda role: figures["share"][role])
        print(f"largest IM3 part at {tag}: {leader}")

    print(f"{mode} at code {picked}, per tone")
    print(f"{'pin_dbm':>8} {'pout_linear_dbm':>16} {'pout_dbm':>9} {'im3_dbm':>8}")
    for row in table(by_code[picked], PRINTED_DBM):
        print(f"{row['pin_dbm']:>8} {row['pout_linear_dbm']:>16.2f} {row['pout_dbm']:>9.2f} {row['im3_dbm']:>8.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--minutes", type=float, default=20)
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist_path = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as problem:
        sys.exit(f"distortion: sign-off environment incomplete: {problem}")

    results = {}
    try:
        blocks = probes.find(netlist.read([netlist_path, spbench.TOP]))
        for mode in MODES:
            results[mode] = run_mode(mode, folder, header, netlist_path, temp, blocks, arguments.minutes)
        write_table(folder / "distortion.csv", results)
    except (RuntimeError, ValueError) as problem:
        sys.exit(f"distortion: {problem}")

    for mode, (picked, by_code) in results.items():
        report(mode, picked, by_code)
    worst = max(abs(ratio - 1) for _, by_code in results.values()
                for figures in by_code.values() for ratio in figures["a1_gm"].values())
    print(f"a1_gm_error_max_pct = {100 * worst:.4f}")
    if worst > A1_TOLERANCE:
        sys.exit(f"distortion: a device sweep's a1 is {100 * worst:.1f}% off its role's gm in the amplifier")


if __name__ == "__main__":
    main()
