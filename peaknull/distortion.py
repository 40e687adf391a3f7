"""IIP3 and 1 dB compression of the model at 4 GHz, from each transistor's cubic term and describing function."""

import argparse
import csv
import math
import os
import re
import sys
from dataclasses import dataclass, replace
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
WIDE_STEP = 0.001
WIDE_SPAN = 0.5              # V either side of the operating gate voltage, at least
FIT_DEGREE = 5
A1_TOLERANCE = 0.05          # a1 and the wide sweep's slope against the summed gm
PHASE_POINTS = 4096          # samples of one period in the describing function
SMALL_SWING = 0.001          # V, the describing function's small-signal reference
ITERATIONS = 200
SETTLED = 1e-7               # relative change of v(out) and every swing
COMPRESSION_DB = 1.0
STOP_DB = 3.0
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
def sweep_deck(header, made, vdd, span=SWEEP_SPAN, step=SWEEP_STEP, wide_step=WIDE_STEP, wide_span=WIDE_SPAN):
    """One deck that sweeps each copy's gate over +-span around its operating vgs, and again wide.

    The narrow sweep gives a1..a3. The wide one gives the describing function and runs the gate
    from 0 V to vdd, further where that falls short of wide_span either side of the operating point.
    A gate held at vdd through its bias resistor (M3a) swings above vdd.
    """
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
            f"dc vg_{item.name} {min(0.0, gate - wide_span):.9g} {max(vdd, gate + wide_span) + wide_step / 2:.9g} "
            f"{wide_step:g}",
            f"let vgs = v(g_{item.name}) - v(s_{item.name})",
            f"let id = -i(vd_{item.name})",
            f"wrdata wide_{item.name}.txt vgs id",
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


def curves(folder, made):
    """Every copy's wide sweep as a Curve about its operating vgs, scaled to its whole role."""
    found = {}
    for item in made:
        table = spice.read_wrdata(folder / f"wide_{item.name}.txt", ["vgs", "id"])
        found[item.name] = Curve(table["vgs"], table["id"] * item.count, item.vgs)
    return found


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
    """Each role's two-tone product at 2f1-f2 at the output, per EMF cubed.

    The a2 terms that mix back to third order through the network are left out.
    """
    intermod = {}
    for role, (h, z) in transfers.items():
        # A drain current leaves the drain node and enters the source node, so the output sees -Z i
        intermod[role] = -z * 0.75 * a3[role] * h * h * h.conjugate()
    return intermod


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


def analyse(params, code, a3, frequency=model.TEST_FREQUENCY):
    """Gain, IIP3 and each role's part at one code."""
    gain, transfers = role_transfers(params, code, frequency)
    intermod = cubic_terms(transfers, a3)
    total_intermod = sum(intermod.values())
    magnitudes = sum(abs(value) for value in intermod.values())
    return {
        "code": code,
        "gain": gain,
        "transfers": transfers,
        "intermod": total_intermod,
        "iip3_dbm": iip3_dbm(gain, total_intermod),
        "share": {role: abs(value) / magnitudes for role, value in intermod.items()},
        "alone_dbm": {role: iip3_dbm(gain, value) for role, value in intermod.items()},
    }


def table(figures, powers=TABLE_DBM):
    """Linear output per tone and IM3 against available input power per tone."""
    rows = []
    for power in powers:
        amplitude = emf(power)
        rows.append({
            "pin_dbm": power,
            "pout_linear_dbm": output_dbm(figures["gain"] * amplitude),
            "im3_dbm": output_dbm(figures["intermod"] * amplitude ** 3),
        })
    return rows


# LARGE SIGNAL
# Left out: output-stage headroom (vds into triode), id against vds and vbs under signal, harmonics and bias shift
class BeyondSweep(ValueError):
    """A gate swing that reaches past the swept curve, with the compression table up to it where known."""

    def __init__(self, message, found=None):
        super().__init__(message)
        self.found = found


@dataclass
class Curve:
    """A role's drain current against its gate-source voltage, and its operating vgs."""
    vgs: np.ndarray
    current: np.ndarray
    bias: float

    def __post_init__(self):
        self.vgs = np.asarray(self.vgs, dtype=float)
        self.current = np.asarray(self.current, dtype=float)
        if self.vgs.ndim != 1 or self.vgs.shape != self.current.shape or self.vgs.size < 2:
            raise ValueError("curve: voltages and currents differ in shape or are too few")
        if not (np.all(np.isfinite(self.vgs)) and np.all(np.isfinite(self.current))):
            raise ValueError("curve: a value is not finite")
        if np.any(np.diff(self.vgs) <= 0):
            raise ValueError("curve: vgs does not rise monotonically")

    def transconductance(self, swing, points=PHASE_POINTS):
        """Fundamental transconductance Gm(V) = (1/(pi V)) * integral of id(bias + V sin t) sin t over a period."""
        if not swing > 0:
            raise ValueError(f"describing function: swing {swing} V is not positive")
        low, high = self.bias - swing, self.bias + swing
        if low < self.vgs[0] or high > self.vgs[-1]:
            raise BeyondSweep(f"gate swing {low:.3f} to {high:.3f} V runs past the sweep's "
                              f"{self.vgs[0]:.3f} to {self.vgs[-1]:.3f} V")
        phase = 2 * math.pi * (np.arange(points) + 0.5) / points
        current = np.interp(self.bias + swing * np.sin(phase), self.vgs, self.current)
        return 2 * float(np.mean(current * np.sin(phase))) / swing

    def small_signal(self):
        return self.transconductance(SMALL_SWING)

    def ratio(self, swing):
        """Gm(V) over its small-signal value; swings under SMALL_SWING count as small-signal."""
        if swing <= SMALL_SWING:
            return 1.0
        return self.transconductance(swing) / self.small_signal()


def settle(params, code, compressing, amplitude, start, frequency=model.TEST_FREQUENCY,
           iterations=ITERATIONS, settled=SETTLED):
    """v(out) and each role's |vgs| at one source EMF, each compressing role's gm scaled by its Gm(|vgs|).

    The model's own gm is scaled by the curve's Gm(V) over its small-signal value, so that at low
    power the gain is the model's. Roles not in ``compressing`` keep their gm. The gm follow the
    swings of the last pass until v(out) and every swing move less than ``settled``, relatively.
    """
    def ratios(swings):
        found = {}
        for role, curve in compressing.items():
            try:
                found[role] = curve.ratio(swings[role])
            except BeyondSweep as problem:
                raise BeyondSweep(f"{role}'s {problem}") from None
        return found

    at = model.at_code(params, code)
    swings = dict(start)
    previous = None
    for _ in range(iterations):
        devices = dict(at.devices)
        for role, ratio in ratios(swings).items():
            devices[role] = replace(devices[role], gm=devices[role].gm * ratio)
        net = model.Network(replace(at, devices=devices), frequency)
        voltages = net.solve(net.vector("x") * amplitude / model.RS)
        state = {"out": voltages[net.index["out"]]}
        for role in ROLES:
            device = devices[role]
            gate = 0j if device.gate == model.GROUND else voltages[net.index[device.gate]]
            source = 0j if device.source == model.GROUND else voltages[net.index[device.source]]
            state[role] = gate - source
        swings = {role: abs(state[role]) for role in ROLES}
        if previous is not None and all(abs(state[name] - previous[name]) <= settled * abs(state[name])
                                        for name in state):
            return state["out"], swings, ratios(swings)
        previous = state
    raise RuntimeError(f"code {code}: the gm and swings did not settle in {iterations} passes at "
                       f"{available_dbm(amplitude):.2f} dBm")


def compression(params, code, compressing, frequency=model.TEST_FREQUENCY, powers=TABLE_DBM,
                drop_db=COMPRESSION_DB, stop_db=STOP_DB):
    """Output against available input power by the describing functions, and the 1 dB compression point.

    The table runs up the powers until the gain is stop_db down. A swing past a sweep ends the
    table where the gain is already drop_db down, and fails otherwise, with the table so far.
    """
    linear = role_transfers(params, code, frequency)
    small = 20 * math.log10(2 * abs(linear[0]))
    rows, ended = [], None
    start = {role: abs(h) for role, (h, _) in linear[1].items()}
    reached = 1.0
    for power in powers:
        amplitude = emf(power)
        # Each power starts from the swings of the last, scaled up with the drive
        start = {role: value * amplitude / reached for role, value in start.items()}
        try:
            out, swings, ratios = settle(params, code, compressing, amplitude, start, frequency)
        except BeyondSweep as problem:
            ended = f"{power} dBm, {problem}"
            if rows and rows[-1]["drop_db"] >= drop_db:
                break
            found = {"gain_db": small, "rows": rows, "p1db_dbm": None, "ended": ended}
            raise BeyondSweep(f"code {code} at {power} dBm, before the gain is {drop_db:g} dB down: "
                              f"{problem}", found) from None
        gain = 20 * math.log10(2 * abs(out) / amplitude)
        rows.append({"pin_dbm": power, "pout_dbm": output_dbm(out), "gain_db": gain, "drop_db": small - gain,
                     "swings": swings, "ratios": ratios})
        start, reached = swings, amplitude
        if rows[-1]["drop_db"] >= stop_db:
            break
    return {"gain_db": small, "rows": rows, "p1db_dbm": crossing(rows, drop_db), "ended": ended}


def crossing(rows, drop_db=COMPRESSION_DB):
    """Input power where the gain first falls drop_db below small-signal, linear between grid points."""
    for before, after in zip(rows, rows[1:]):
        if after["drop_db"] >= drop_db > before["drop_db"]:
            part = (drop_db - before["drop_db"]) / (after["drop_db"] - before["drop_db"])
            return before["pin_dbm"] + part * (after["pin_dbm"] - before["pin_dbm"])
    if rows and rows[0]["drop_db"] >= drop_db:
        raise ValueError(f"the gain is already {rows[0]['drop_db']:.2f} dB down at {rows[0]['pin_dbm']} dBm")
    return None


# BENCH
def alone(params, code, role, curve):
    """P1dB with only one role compressing, or the reason that it has none."""
    try:
        found = compression(params, code, {role: curve})
    except BeyondSweep as problem:
        return None, f"its swing runs past the sweep at {problem.found['ended']}"
    if found["p1db_dbm"] is None:
        return None, f"the gain falls less than {COMPRESSION_DB:g} dB up to {found['rows'][-1]['pin_dbm']} dBm"
    return found["p1db_dbm"], None


def run_mode(mode, folder, header, netlist_path, temp, vdd, blocks, minutes):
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
    sweep.write_text(sweep_deck(header, made, vdd))
    spice.run(sweep, place, minutes)
    fitted = polynomials(place, made)
    wide = curves(place, made)

    results = {}
    for code in codes:
        chosen = [item for item in made if item.code == code]
        figures = analyse(params, code, {item.role: fitted[item.name].a3 for item in chosen})
        figures["a1_gm"] = {item.role: fitted[item.name].a1 / item.gm for item in chosen}
        figures["slope_gm"] = {item.role: wide[item.name].small_signal() / item.gm for item in chosen}
        figures["a3"] = {item.role: fitted[item.name].a3 for item in chosen}
        parts = {item.role: wide[item.name] for item in chosen}
        # Where no role's sweep reaches the 1 dB point, the table up to there is the record
        try:
            figures["compression"] = compression(params, code, parts)
        except BeyondSweep as problem:
            if not problem.found or not problem.found["rows"]:
                raise
            figures["compression"] = problem.found
        figures["alone_p1db"] = {role: alone(params, code, role, curve) for role, curve in parts.items()}
        results[code] = figures
    return picked, results


def rows(figures, powers=None):
    """The compression table joined to the linear output and IM3, on the powers that it reached."""
    linear = {row["pin_dbm"]: row for row in table(figures)}
    joined = []
    for row in figures["compression"]["rows"]:
        if powers is None or row["pin_dbm"] in powers:
            joined.append({**row, **linear[row["pin_dbm"]]})
    return joined


def write_table(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["mode", "code", "pin_dbm", "pout_linear_dbm", "pout_dbm", "gain_db", "drop_db", "im3_dbm",
                         *(f"gm_ratio_{role}" for role in ROLES), *(f"vgs_{role}_v" for role in ROLES)])
        for mode, (picked, by_code) in results.items():
            for row in rows(by_code[picked]):
                writer.writerow([mode, picked, row["pin_dbm"],
                                 *(f"{row[name]:.3f}" for name in
                                   ("pout_linear_dbm", "pout_dbm", "gain_db", "drop_db", "im3_dbm")),
                                 *(f"{row['ratios'][role]:.4f}" for role in ROLES),
                                 *(f"{row['swings'][role]:.4f}" for role in ROLES)])


def report(mode, picked, by_code):
    for code, figures in by_code.items():
        tag = mode if code == picked else f"{mode}_code{code}"
        for role, ratio in figures["a1_gm"].items():
            print(f"a1_gm_error_{role}_{tag}_pct = {100 * (ratio - 1):.4f}")
        for role, ratio in figures["slope_gm"].items():
            print(f"wide_slope_gm_error_{role}_{tag}_pct = {100 * (ratio - 1):.4f}")
        for role, value in figures["a3"].items():
            print(f"a3_{role}_{tag} = {value:.5g}")
        for role, (h, _) in figures["transfers"].items():
            print(f"vgs_per_emf_{role}_{tag} = {abs(h):.3f}")
        print(f"gain_model_{tag}_db = {20 * math.log10(2 * abs(figures['gain'])):.3f}")
        print(f"iip3_model_{tag}_dbm = {figures['iip3_dbm']:.3f}")
        for role in ROLES:
            print(f"im3_share_{role}_{tag} = {figures['share'][role]:.3f}")
            print(f"iip3_alone_{role}_{tag}_dbm = {figures['alone_dbm'][role]:.3f}")
        leader = max(ROLES, key=lambda role: figures["share"][role])
        print(f"largest IM3 part at {tag}: {leader}")

        compressed = figures["compression"]
        table_rows = compressed["rows"]
        p1db = compressed["p1db_dbm"]
        if p1db is None:
            last = table_rows[-1]
            print(f"p1db_model_{tag}: none, the gain is {-last['drop_db']:+.2f} dB from small-signal at "
                  f"{last['pin_dbm']} dBm" + (f", and at {compressed['ended']}" if compressed["ended"] else ""))
        else:
            print(f"p1db_model_{tag}_dbm = {p1db:.3f}")
            pins = [row["pin_dbm"] for row in table_rows]
            for role in ROLES:
                ratio = np.interp(p1db, pins, [row["ratios"][role] for row in table_rows])
                swing = np.interp(p1db, pins, [row["swings"][role] for row in table_rows])
                print(f"gm_ratio_at_p1db_{role}_{tag} = {ratio:.4f}")
                print(f"vgs_at_p1db_{role}_{tag}_v = {swing:.4f}")
        if compressed["ended"] and p1db is not None:
            print(f"compression table at {tag} ends at {compressed['ended']}")
        for role, (value, reason) in figures["alone_p1db"].items():
            if value is None:
                print(f"p1db_alone_{role}_{tag}: none, {reason}")
            else:
                print(f"p1db_alone_{role}_{tag}_dbm = {value:.3f}")
        reached = {role: value for role, (value, _) in figures["alone_p1db"].items() if value is not None}
        if reached:
            print(f"first to compress at {tag}: {min(reached, key=reached.get)}")

    print(f"{mode} at code {picked}, per tone")
    print(f"{'pin_dbm':>8} {'pout_linear_dbm':>16} {'pout_dbm':>9} {'gain_db':>8} {'im3_dbm':>8} "
          + " ".join(f"{'gm_' + role:>7}" for role in ROLES))
    for row in rows(by_code[picked], PRINTED_DBM):
        print(f"{row['pin_dbm']:>8} {row['pout_linear_dbm']:>16.2f} {row['pout_dbm']:>9.2f} {row['gain_db']:>8.2f} "
              f"{row['im3_dbm']:>8.2f} " + " ".join(f"{row['ratios'][role]:>7.3f}" for role in ROLES))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--minutes", type=float, default=20)
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist_path = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as problem:
        sys.exit(f"distortion: sign-off environment incomplete: {problem}")

    results = {}
    try:
        blocks = probes.find(netlist.read([netlist_path, spbench.TOP]))
        for mode in MODES:
            results[mode] = run_mode(mode, folder, header, netlist_path, temp, vdd, blocks, arguments.minutes)
        write_table(folder / "distortion.csv", results)
    except (RuntimeError, ValueError) as problem:
        sys.exit(f"distortion: {problem}")

    for mode, (picked, by_code) in results.items():
        report(mode, picked, by_code)
    worst = {}
    for key, name in (("a1_gm", "a1_gm"), ("slope_gm", "wide_slope_gm")):
        worst[name] = max(abs(ratio - 1) for _, by_code in results.values()
                          for figures in by_code.values() for ratio in figures[key].values())
        print(f"{name}_error_max_pct = {100 * worst[name]:.4f}")
    name = max(worst, key=worst.get)
    if worst[name] > A1_TOLERANCE:
        sys.exit(f"distortion: a device sweep's {name} is {100 * worst[name]:.1f}% off its role's gm in the amplifier")


if __name__ == "__main__":
    main()
