"""IIP3 and 1 dB compression of the model at 4 GHz, from each transistor's cubic term and its describing function."""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass, replace

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import model, netlist, probes, spbench, spice, trim

ROLES = ("m1", "m2", "m3a", "m3b", "m5")
MODES = ("hg", "lp")
CELL = "sg13_lv_nmos"
MARK = "distortion_code"
FILE = "operating.txt"
SWEEP_SPAN = 0.06            # V either side of the operating vgs
SWEEP_STEP = 0.001
GRID_STEP = 0.005
GATE_SPAN = 1.5              # V either side of the operating gate voltage
DRAIN_SPAN = 1.8             # V either side of the operating drain voltage
FIT_DEGREE = 5
A1_TOLERANCE = 0.05          # a1 and the grid's slopes against the role's gm and gds
PHASE_POINTS = 4096          # samples of one period in the describing function
SMALL_SWING = 1e-4           # V, for the grid's own small-signal slopes
SMALL_DBM = -80              # the describing function's small-signal gain
ITERATIONS = 200
SETTLED = 1e-7               # relative difference of each Gm from the Gm at its own swings
LEAST_STEP = 1 / 64          # the smallest part of a pass's change of Gm that is taken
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
    gds: float

    @property
    def vgs(self):
        return self.voltages["gate"] - self.voltages["source"]

    @property
    def vds(self):
        return self.voltages["drain"] - self.voltages["source"]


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
    """ngspice lines, after the probes' op at ``code``, that print every role's terminal voltages, gm and gds."""
    wanted = []
    for role in ROLES:
        wanted += [f"v({net})" for net in terminals(blocks, role).values() if net != "0"]
        wanted += [f"@{member.device}[{name}]" for member in blocks.transistors[role] for name in ("gm", "gds")]
    wanted = list(dict.fromkeys(wanted))
    lines = [f"echo {MARK} {code} >> {FILE}"]
    lines += [f"print {' '.join(wanted[start:start + probes.PRINT_WIDTH])} >> {FILE}"
              for start in range(0, len(wanted), probes.PRINT_WIDTH)]
    return lines


def read_operating(path):
    """{code: {printed name: value}} from the prints of operating_lines."""
    return probes.read_marked(path, MARK, VALUE)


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
            gm, gds = (sum(get(f"@{member.device}[{name}]") for member in blocks.transistors[role])
                       for name in ("gm", "gds"))
            made.append(Copy(f"{role}_{code}", role, code, shape, count, voltages, gm, gds))
    return made


# DEVICE SWEEPS
def instance_lines(item):
    """Sources that hold one copy's terminals at its operating point, and the copy itself."""
    lines = []
    for end, letter in (("drain", "d"), ("gate", "g"), ("source", "s"), ("bulk", "b")):
        lines.append(f"v{letter}_{item.name} {letter}_{item.name} 0 dc {item.voltages[end]:.9g}")
    shape = " ".join(f"{name}={value}" for name, value in item.geometry.items())
    lines.append(f"x_{item.name} d_{item.name} g_{item.name} s_{item.name} b_{item.name} {CELL} {shape}")
    return lines


def sweep_deck(header, made, span=SWEEP_SPAN, step=SWEEP_STEP):
    """One deck that sweeps each copy's gate over +-span around its operating vgs, for a1..a3."""
    lines = ["* peak-null device sweeps for the distortion model", f'.include "{header}"', ""]
    for item in made:
        lines += instance_lines(item)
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


def grid_deck(header, item, step=GRID_STEP, gate_span=GATE_SPAN, drain_span=DRAIN_SPAN):
    """A deck that sweeps one copy's gate and drain on a grid about its operating point, source and bulk held.

    The operating point sits on a grid node. The drain span reaches below the source, where the
    channel conducts in reverse, and below the bulk, where the drain junction conducts too.
    """
    gate, drain = item.voltages["gate"], item.voltages["drain"]
    gate_steps, drain_steps = round(gate_span / step), round(drain_span / step)
    lines = [f"* peak-null drain current grid of {item.name}", f'.include "{header}"', "",
             *instance_lines(item), "",
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             f"dc vg_{item.name} {gate - gate_steps * step:.9g} {gate + (gate_steps + 0.5) * step:.9g} {step:g} "
             f"vd_{item.name} {drain - drain_steps * step:.9g} {drain + (drain_steps + 0.5) * step:.9g} {step:g}",
             f"let vgs = v(g_{item.name}) - v(s_{item.name})",
             f"let vds = v(d_{item.name}) - v(s_{item.name})",
             f"let id = -i(vd_{item.name})",
             f"wrdata grid_{item.name}.txt vgs vds id",
             ".endc", ".end", ""]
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


def read_grid(path, item):
    """One copy's grid as a Grid about its operating point, scaled to its whole role.

    ngspice runs the gate inside the drain, so the file holds one block of gate voltages per drain voltage.
    """
    table = spice.read_wrdata(path, ["vgs", "vds", "id"])
    vgs, vds, current = table["vgs"], table["vds"], table["id"]
    changes = np.flatnonzero(np.diff(vds) != 0)
    size = changes[0] + 1 if changes.size else vgs.size
    if vgs.size % size:
        raise ValueError(f"{path}: {vgs.size} points do not make blocks of {size}")
    shape = (vgs.size // size, size)
    vgs, vds, current = (values.reshape(shape) for values in (vgs, vds, current))
    if np.ptp(vgs, axis=0).max() > 1e-9 or np.ptp(vds, axis=1).max() > 1e-9:
        raise ValueError(f"{path}: the sweep is not a rectangular grid")
    return Grid(vgs[0], vds[:, 0], current.T * item.count, (item.vgs, item.vds))


def grids(folder, made):
    return {item.name: read_grid(folder / f"grid_{item.name}.txt", item) for item in made}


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
# Left out: id against vbs under signal, harmonics and bias shift, and the bias network's response
class BeyondSweep(ValueError):
    """A swing that reaches past a swept grid, with the compression table up to it where known."""

    def __init__(self, message, found=None):
        super().__init__(message)
        self.found = found


class Grid:
    """A role's drain current on a grid of vgs and vds, and its operating point on that grid."""

    def __init__(self, vgs, vds, current, bias):
        self.vgs = np.asarray(vgs, dtype=float)
        self.vds = np.asarray(vds, dtype=float)
        self.current = np.asarray(current, dtype=float)
        self.bias = tuple(float(value) for value in bias)
        if (self.vgs.ndim != 1 or self.vds.ndim != 1 or min(self.vgs.size, self.vds.size) < 2
                or self.current.shape != (self.vgs.size, self.vds.size)):
            raise ValueError("grid: voltages and currents differ in shape or are too few")
        if not all(np.all(np.isfinite(values)) for values in (self.vgs, self.vds, self.current, self.bias)):
            raise ValueError("grid: a value is not finite")
        if np.any(np.diff(self.vgs) <= 0) or np.any(np.diff(self.vds) <= 0):
            raise ValueError("grid: vgs or vds does not rise monotonically")
        if not (self.vgs[0] <= self.bias[0] <= self.vgs[-1] and self.vds[0] <= self.bias[1] <= self.vds[-1]):
            raise ValueError("grid: the operating point lies outside the grid")
        self.table = RegularGridInterpolator((self.vgs, self.vds), self.current)
        self.rest = float(self.table([self.bias])[0])

    def fundamental(self, gate, drain, points=PHASE_POINTS):
        """I1 = (1/pi) * integral over a period of id(vgs0 + Re(Vg e^jt), vds0 + Re(Vd e^jt)) e^-jt.

        The grid is interpolated bilinearly, and a swing past its edge fails.
        """
        for name, axis, centre, swing in (("gate", self.vgs, self.bias[0], abs(gate)),
                                          ("drain", self.vds, self.bias[1], abs(drain))):
            if centre - swing < axis[0] or centre + swing > axis[-1]:
                raise BeyondSweep(f"{name} swing {centre - swing:.3f} to {centre + swing:.3f} V runs past the "
                                  f"grid's {axis[0]:.3f} to {axis[-1]:.3f} V")
        turn = np.exp(2j * math.pi * (np.arange(points) + 0.5) / points)
        voltages = np.column_stack((self.bias[0] + (gate * turn).real, self.bias[1] + (drain * turn).real))
        current = self.table(voltages) - self.rest
        return 2 * complex(np.mean(current * turn.conjugate()))

    def transconductance(self, gate, drain, gds):
        """The complex Gm that, beside gds, carries the fundamental drain current at swings Vg and Vd."""
        if not gate:
            raise ValueError("describing function: no gate swing")
        # The role's small-signal gds stays in the network, so Gm takes the rest of the fundamental
        return (self.fundamental(gate, drain) - gds * drain) / gate

    def slopes(self):
        """The grid's own gm and gds at its operating point."""
        return (self.fundamental(SMALL_SWING, 0).real / SMALL_SWING,
                self.fundamental(0, SMALL_SWING).real / SMALL_SWING)


def swings_per_emf(params, code, frequency=model.TEST_FREQUENCY):
    """v(out) and each role's small-signal (vgs, vds) per volt of source EMF."""
    solved = model.response(params, frequency, code)
    devices = model.at_code(params, code).devices

    def at(node):
        return 0j if node == model.GROUND else complex(solved["nodes"][node])

    return complex(solved["nodes"]["out"]), {
        role: (at(devices[role].gate) - at(devices[role].source), at(devices[role].drain) - at(devices[role].source))
        for role in ROLES}


def settle(params, code, compressing, amplitude, start, frequency=model.TEST_FREQUENCY,
           iterations=ITERATIONS, settled=SETTLED):
    """v(out), each role's (vgs, vds) and each compressing role's Gm over its gm, at one source EMF.

    Each role in ``compressing`` takes the Gm of its grid, the others keep their gm, until every Gm
    is within ``settled``, relatively, of the Gm at the swings that it gives. A role that starts
    with no gate swing starts from its gm.
    """
    at = model.at_code(params, code)

    def transconductances(swings):
        found = {}
        for role, grid in compressing.items():
            gate, drain = swings[role]
            try:
                found[role] = grid.transconductance(gate, drain, at.devices[role].gds) if gate else at.devices[role].gm
            except BeyondSweep as problem:
                raise BeyondSweep(f"{role}'s {problem}") from None
        return found

    def solve(gm):
        devices = dict(at.devices)
        for role, value in gm.items():
            devices[role] = replace(devices[role], gm=value)
        net = model.Network(replace(at, devices=devices), frequency)
        voltages = net.solve(net.vector("x") * amplitude / model.RS)

        def node(name):
            return 0j if name == model.GROUND else complex(voltages[net.index[name]])

        swings = {role: (node(device.gate) - node(device.source), node(device.drain) - node(device.source))
                  for role, device in devices.items() if role in ROLES}
        return node("out"), swings

    # A drain driven into triode makes the map from Gm to Gm steeper than -1, and plain passes
    # then ring between two values. The step is halved each time the change turns back, and
    # each time that a pass overshoots past a grid, where the step is taken again at half length.
    gm = transconductances(start)
    step, change = 1.0, {}
    for _ in range(iterations):
        out, swings = solve(gm)
        try:
            target = transconductances(swings)
        except BeyondSweep:
            if not change or step <= LEAST_STEP:
                raise
            shorter = max(step / 2, LEAST_STEP)
            gm = {role: gm[role] - (step - shorter) * change[role] for role in compressing}
            step = shorter
            continue
        miss = max((abs(target[role] - gm[role]) / max(abs(target[role]), abs(gm[role]), 1e-30)
                    for role in compressing), default=0.0)
        if miss <= settled:
            return out, swings, {role: target[role] / at.devices[role].gm for role in compressing}
        turned, change = change, {role: target[role] - gm[role] for role in compressing}
        if turned and sum((change[role] * turned[role].conjugate()).real for role in compressing) < 0:
            step = max(step / 2, LEAST_STEP)
        gm = {role: gm[role] + step * change[role] for role in compressing}
    raise RuntimeError(f"code {code}: the gm and swings did not settle in {iterations} passes at "
                       f"{available_dbm(amplitude):.2f} dBm")


def compression(params, code, compressing, frequency=model.TEST_FREQUENCY, powers=TABLE_DBM,
                drop_db=COMPRESSION_DB, stop_db=STOP_DB):
    """Output against available input power by the describing functions, and the 1 dB compression point.

    The gain is referred to the describing functions' own at SMALL_DBM, which carries the grids'
    slopes where the model has its probed gm and gds. The table runs up the powers until the gain
    is stop_db down. A swing past a grid ends the table where the gain is already drop_db down,
    and fails otherwise, with the table so far.
    """
    out, per_emf = swings_per_emf(params, code, frequency)
    model_gain = 20 * math.log10(2 * abs(out))
    amplitude = emf(SMALL_DBM)
    out, _, _ = settle(params, code, compressing, amplitude,
                       {role: (gate * amplitude, drain * amplitude) for role, (gate, drain) in per_emf.items()},
                       frequency)
    small = 20 * math.log10(2 * abs(out) / amplitude)

    rows, ended = [], None
    start, reached = per_emf, 1.0
    for power in powers:
        amplitude = emf(power)
        # Each power starts from the swings of the last, scaled up with the drive
        start = {role: (gate * amplitude / reached, drain * amplitude / reached)
                 for role, (gate, drain) in start.items()}
        try:
            out, swings, ratios = settle(params, code, compressing, amplitude, start, frequency)
        except BeyondSweep as problem:
            ended = f"{power} dBm, {problem}"
            if rows and rows[-1]["drop_db"] >= drop_db:
                break
            found = {"gain_db": small, "model_gain_db": model_gain, "rows": rows, "p1db_dbm": None, "ended": ended}
            raise BeyondSweep(f"code {code} at {power} dBm, before the gain is {drop_db:g} dB down: "
                              f"{problem}", found) from None
        gain = 20 * math.log10(2 * abs(out) / amplitude)
        rows.append({"pin_dbm": power, "pout_dbm": output_dbm(out), "gain_db": gain, "drop_db": small - gain,
                     "swings": swings, "ratios": ratios})
        start, reached = swings, amplitude
        if rows[-1]["drop_db"] >= stop_db:
            break
    return {"gain_db": small, "model_gain_db": model_gain, "rows": rows, "p1db_dbm": crossing(rows, drop_db),
            "ended": ended}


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
def alone(params, code, role, grid):
    """P1dB with only one role compressing, or the reason that it has none."""
    try:
        found = compression(params, code, {role: grid})
    except BeyondSweep as problem:
        return None, f"its swing runs past the grid at {problem.found['ended']}"
    if found["p1db_dbm"] is None:
        return None, f"the gain falls less than {COMPRESSION_DB:g} dB up to {found['rows'][-1]['pin_dbm']} dBm"
    return found["p1db_dbm"], None


def run_mode(mode, folder, header, netlist_path, temp, blocks, minutes):
    """The amplifier's probes, the device sweeps and the figures of one mode."""
    place = folder / mode
    place.mkdir(exist_ok=True)
    (place / FILE).unlink(missing_ok=True)
    _, params = spbench.probed_run(mode, place, header, netlist_path, temp, blocks, minutes,
                                   also=lambda code: operating_lines(blocks, code))
    picked = model.pick(params)
    codes = sorted({picked, trim.UNTRIMMED_CODE})

    made = copies(blocks, read_operating(place / FILE), codes)
    sweep = place / "sweep.sp"
    sweep.write_text(sweep_deck(header, made))
    spice.run(sweep, place, minutes)
    for item in made:
        deck = place / f"grid_{item.name}.sp"
        deck.write_text(grid_deck(header, item))
        spice.run(deck, place, minutes)
    fitted = polynomials(place, made)
    found = grids(place, made)

    results = {}
    for code in codes:
        chosen = [item for item in made if item.code == code]
        figures = analyse(params, code, {item.role: fitted[item.name].a3 for item in chosen})
        figures["a1_gm"] = {item.role: fitted[item.name].a1 / item.gm for item in chosen}
        slopes = {item.role: found[item.name].slopes() for item in chosen}
        figures["grid_gm"] = {item.role: slopes[item.role][0] / item.gm for item in chosen}
        figures["grid_gds"] = {item.role: slopes[item.role][1] / item.gds for item in chosen}
        figures["a3"] = {item.role: fitted[item.name].a3 for item in chosen}
        figures["bias"] = {item.role: (item.vgs, item.vds) for item in chosen}
        parts = {item.role: found[item.name] for item in chosen}
        # Where no role's grid reaches the 1 dB point, the table up to there is the record
        try:
            figures["compression"] = compression(params, code, parts)
        except BeyondSweep as problem:
            if not problem.found or not problem.found["rows"]:
                raise
            figures["compression"] = problem.found
        figures["alone_p1db"] = {role: alone(params, code, role, grid) for role, grid in parts.items()}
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
                         *(f"gm_ratio_{role}" for role in ROLES), *(f"vgs_{role}_v" for role in ROLES),
                         *(f"vds_{role}_v" for role in ROLES)])
        for mode, (picked, by_code) in results.items():
            for row in rows(by_code[picked]):
                writer.writerow([mode, picked, row["pin_dbm"],
                                 *(f"{row[name]:.3f}" for name in
                                   ("pout_linear_dbm", "pout_dbm", "gain_db", "drop_db", "im3_dbm")),
                                 *(f"{abs(row['ratios'][role]):.4f}" for role in ROLES),
                                 *(f"{abs(row['swings'][role][0]):.4f}" for role in ROLES),
                                 *(f"{abs(row['swings'][role][1]):.4f}" for role in ROLES)])


def at_power(table_rows, power, pick):
    """One figure of the table's rows, linear in input power."""
    return float(np.interp(power, [row["pin_dbm"] for row in table_rows], [pick(row) for row in table_rows]))


def report(mode, picked, by_code):
    for code, figures in by_code.items():
        tag = mode if code == picked else f"{mode}_code{code}"
        for role, ratio in figures["a1_gm"].items():
            print(f"a1_gm_error_{role}_{tag}_pct = {100 * (ratio - 1):.4f}")
        for key in ("grid_gm", "grid_gds"):
            for role, ratio in figures[key].items():
                print(f"{key}_error_{role}_{tag}_pct = {100 * (ratio - 1):.4f}")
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
        print(f"gain_small_signal_grids_{tag}_db = {compressed['gain_db']:.3f}")
        p1db = compressed["p1db_dbm"]
        if p1db is None:
            last = table_rows[-1]
            print(f"p1db_model_{tag}: none, the gain is {-last['drop_db']:+.2f} dB from small-signal at "
                  f"{last['pin_dbm']} dBm" + (f", and at {compressed['ended']}" if compressed["ended"] else ""))
        else:
            print(f"p1db_model_{tag}_dbm = {p1db:.3f}")
            for role in ROLES:
                gate = at_power(table_rows, p1db, lambda row: abs(row["swings"][role][0]))
                drain = at_power(table_rows, p1db, lambda row: abs(row["swings"][role][1]))
                ratio = at_power(table_rows, p1db, lambda row: abs(row["ratios"][role]))
                vgs, vds = figures["bias"][role]
                print(f"gm_ratio_at_p1db_{role}_{tag} = {ratio:.4f}")
                print(f"vgs_at_p1db_{role}_{tag}_v = {gate:.4f}")
                print(f"vds_at_p1db_{role}_{tag}_v = {drain:.4f}")
                print(f"vds_low_at_p1db_{role}_{tag}_v = {vds - drain:.4f}")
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
              f"{row['im3_dbm']:>8.2f} " + " ".join(f"{abs(row['ratios'][role]):>7.3f}" for role in ROLES))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--minutes", type=float, default=20)
    arguments = parser.parse_args(argv)
    bench = spice.environment("distortion")
    folder, header, netlist_path, temp = bench.folder, bench.header, bench.netlist, bench.temp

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
    worst = {}
    for name in ("a1_gm", "grid_gm", "grid_gds"):
        worst[name] = max(abs(ratio - 1) for _, by_code in results.values()
                          for figures in by_code.values() for ratio in figures[name].values())
        print(f"{name}_error_max_pct = {100 * worst[name]:.4f}")
    name = max(worst, key=worst.get)
    if worst[name] > A1_TOLERANCE:
        sys.exit(f"distortion: a device sweep's {name} is {100 * worst[name]:.1f}% off the role's in the amplifier")


if __name__ == "__main__":
    main()
