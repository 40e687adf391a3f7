"""Small-signal model of peak-null: S21, S11, noise figure and rho against frequency and trim code."""

import math
from dataclasses import dataclass, replace

import numpy as np
import skrf
from scipy.constants import k as BOLTZMANN, zero_Celsius

from . import trim

T0 = 290.0
RS = 50.0                   # source and load
CPAD = 100e-15              # the bench's pads at RFIN and RFOUT
TEST_FREQUENCY = 4e9
UNTRIMMED = trim.UNTRIMMED_CODE

# Signal-path nodes of the model. Every other net (supplies, bias lines, trim internals) is an AC ground.
NODES = ("x", "nls", "g1", "d1", "mid1", "ld1", "npk1", "g2", "d2", "mid2", "ld2", "npk2",
         "g3a", "g3", "sum", "g5", "rf", "d5", "npk5", "out")
GROUND = "gnd"
DEVICE_FIELDS = ("gm", "gmb", "gds", "cgs", "cgd", "cgb", "cdb", "csb", "sid", "ids")


@dataclass
class Device:
    """One transistor of the signal path, its fingers summed, on model nodes."""
    drain: str
    gate: str
    source: str
    gm: float
    gmb: float
    gds: float
    cgs: float              # intrinsic and overlap
    cgd: float              # intrinsic and overlap
    cgb: float
    cdb: float              # junction and intrinsic
    csb: float              # junction and intrinsic
    sid: float              # drain current noise, A^2/Hz at the device's temperature
    ids: float


@dataclass
class Parameters:
    """Everything the model needs at one corner and mode, at the untrimmed code."""
    temp: float                                         # C
    devices: dict                                       # m1 m2 m3a m3b m5 sw1 sw2
    resistors: dict                                     # name: (node, node, ohms), noisy at temp
    capacitors: dict                                    # (node, node): farads, MIMs and wiring
    inductors: dict                                     # name: (node, node, henries)
    trim_current: dict                                  # code: M2's drain current, A
    gm_exponent: float                                  # gm2 ~ I2^n over the codes

    def check(self):
        for name in ("m1", "m2", "m3a", "m3b", "m5"):
            if name not in self.devices:
                raise ValueError(f"model parameters: no {name}")
        for name in ("rl1a", "rl1b", "rl2a", "rl2b", "rf"):
            if name not in self.resistors:
                raise ValueError(f"model parameters: no resistor {name}")
        if sorted(self.trim_current) != list(trim.CODES):
            raise ValueError(f"model parameters: trim currents for codes {sorted(self.trim_current)}")
        values = [self.temp, self.gm_exponent, *self.trim_current.values()]
        values += [getattr(device, name) for device in self.devices.values() for name in DEVICE_FIELDS]
        values += [value for *_, value in self.resistors.values()]
        values += list(self.capacitors.values()) + [value for *_, value in self.inductors.values()]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ValueError("model parameters: a value is missing or not a finite number")
        if min(self.trim_current.values()) <= 0 or any(value <= 0 for *_, value in self.resistors.values()):
            raise ValueError("model parameters: a trim current or a resistance is not positive")
        return self


# TRIM LAW
def at_code(params, code):
    """Parameters at a code: M2 follows its own current I2(k), gm2 and its noise as I2^n, gds2 as I2."""
    if code not in trim.CODES:
        raise ValueError(f"trim code must be 0..7, not {code!r}")
    ratio = params.trim_current[code] / params.trim_current[UNTRIMMED]
    m2 = params.devices["m2"]
    boost = ratio ** params.gm_exponent
    scaled = replace(m2, gm=m2.gm * boost, gmb=m2.gmb * boost, sid=m2.sid * boost,
                     gds=m2.gds * ratio, ids=m2.ids * ratio)
    return replace(params, devices={**params.devices, "m2": scaled})


# NODAL EQUATIONS
class Network:
    """Admittance matrix of the signal path at one frequency, with the 50-ohm bench around it."""

    def __init__(self, params, frequency):
        self.omega = 2 * math.pi * frequency
        self.index = {name: position for position, name in enumerate(NODES)}
        self.y = np.zeros((len(NODES), len(NODES)), dtype=complex)
        self.noise = []                                 # (source, injection vector, A^2/Hz)
        kelvin = params.temp + zero_Celsius

        # bench
        self.conductance("x", GROUND, 1 / RS)
        self.capacitor("x", GROUND, CPAD)
        self.conductance("out", GROUND, 1 / RS)
        self.capacitor("out", GROUND, CPAD)
        self.noise.append(("source", self.vector("x", GROUND), 4 * BOLTZMANN * T0 / RS))

        for (first, second), farads in params.capacitors.items():
            self.capacitor(first, second, farads)
        for first, second, henries in params.inductors.values():
            self.admittance(first, second, 1 / (1j * self.omega * henries))
        for name, (first, second, ohms) in params.resistors.items():
            self.conductance(first, second, 1 / ohms)
            self.noise.append((name, self.vector(first, second), 4 * BOLTZMANN * kelvin / ohms))
        for name, device in params.devices.items():
            self.transistor(name, device)

    def vector(self, first, second=GROUND):
        column = np.zeros(len(NODES), dtype=complex)
        if first != GROUND:
            column[self.index[first]] += 1
        if second != GROUND:
            column[self.index[second]] -= 1
        return column

    def admittance(self, first, second, value):
        ends = [self.index[node] if node != GROUND else None for node in (first, second)]
        for row, sign_row in zip(ends, (1, -1)):
            for column, sign_column in zip(ends, (1, -1)):
                if row is not None and column is not None:
                    self.y[row, column] += sign_row * sign_column * value

    def conductance(self, first, second, siemens):
        self.admittance(first, second, siemens)

    def capacitor(self, first, second, farads):
        self.admittance(first, second, 1j * self.omega * farads)

    def transconductance(self, out, back, plus, minus, siemens):
        """A current siemens*(v(plus) - v(minus)) out of node out, through the device, into node back."""
        for row, sign_row in ((out, 1), (back, -1)):
            for column, sign_column in ((plus, 1), (minus, -1)):
                if row != GROUND and column != GROUND:
                    self.y[self.index[row], self.index[column]] += sign_row * sign_column * siemens

    def transistor(self, name, m):
        # id = gm vgs + gmb vbs + gds vds, bulk at AC ground
        self.transconductance(m.drain, m.source, m.gate, m.source, m.gm)
        self.transconductance(m.drain, m.source, GROUND, m.source, m.gmb)
        self.conductance(m.drain, m.source, m.gds)
        self.capacitor(m.gate, m.source, m.cgs)
        self.capacitor(m.gate, m.drain, m.cgd)
        self.capacitor(m.gate, GROUND, m.cgb)
        self.capacitor(m.drain, GROUND, m.cdb)
        self.capacitor(m.source, GROUND, m.csb)
        self.noise.append((name, self.vector(m.drain, m.source), m.sid))

    def solve(self, injection, transposed=False):
        """Node voltages for an injected current vector; nodes that nothing touches stay at zero."""
        used = np.flatnonzero(np.any(self.y != 0, axis=0) | np.any(self.y != 0, axis=1))
        matrix = self.y[np.ix_(used, used)]
        voltages = np.zeros(len(NODES), dtype=complex)
        voltages[used] = np.linalg.solve(matrix.T if transposed else matrix, injection[used])
        return voltages

    def node(self, voltages, name):
        return voltages[self.index[name]]


def response(params, frequency, code):
    """Signal, test and noise solutions at one frequency and code.

    Each port is driven in turn by a Norton current vs/RS with vs = 1 V, so that
    S21 = 2 v(out) and S11 = 2 v(x) - 1. The test current runs from d1 to x, across M1,
    as the hg and lp benches inject it. ``nodes`` holds the node voltages for vs = 1 V, and
    ``to_out`` the output voltage for 1 A injected into each node.
    """
    net = Network(at_code(params, code), frequency)
    forward = net.solve(net.vector("x") / RS)
    reverse = net.solve(net.vector("out") / RS)
    test = net.solve(net.vector("x", "d1"))
    # Output transimpedance of every node at once, from the transposed system
    to_out = net.solve(net.vector("out"), transposed=True)
    power = {}
    for name, injection, density in net.noise:
        power[name] = power.get(name, 0.0) + abs(to_out @ injection) ** 2 * density
    v = {name: net.node(forward, name) for name in NODES}
    t = {name: net.node(test, name) for name in NODES}
    return {
        "s": np.array([[2 * v["x"] - 1, 2 * net.node(reverse, "x")],
                       [2 * v["out"], 2 * net.node(reverse, "out") - 1]]),
        "noise_factor": sum(power.values()) / power["source"],
        "noise_terms": {name: value / power["source"] for name, value in power.items() if name != "source"},
        "rho": trim.rho(t["d1"], t["d2"], t["sum"], v["d1"], v["d2"], v["sum"]),
        "gain_a": -v["d2"] / v["x"],
        "nodes": v,
        "to_out": {name: net.node(to_out, name) for name in NODES},
    }


# DESIGN EQUATIONS
def design(params, code, frequency=TEST_FREQUENCY):
    """The plan's quantities at one code: A, G = (1 + A) gm1, the weights, and rho = A Rs w2 / (w1 RL1)."""
    at = at_code(params, code)
    m1, m3a, m3b = (at.devices[name] for name in ("m1", "m3a", "m3b"))
    solved = response(params, frequency, code)
    gain_a = solved["gain_a"]
    rl1 = load(at, "rl1a", "rl1b", "sw1")
    # weights of vsum = w1 v1 - w2 v2, both over the summing node's conductance
    summing = m3a.gm + m3a.gmb + m3a.gds + m3b.gds
    w1, w2 = m3a.gm / summing, m3b.gm / summing
    return {
        "gain_a": gain_a,
        "conductance": (1 + abs(gain_a)) * m1.gm,
        "rl1": rl1,
        "w1": w1,
        "w2": w2,
        "rho_formula": abs(gain_a) * RS * w2 / (w1 * rl1),
        "rho": solved["rho"],
    }


def load(params, lower, upper, switch):
    """A two-segment load with its mode switch across the upper segment."""
    ohms_lower = params.resistors[lower][2]
    ohms_upper = params.resistors[upper][2]
    conducting = params.devices[switch].gds if switch in params.devices else 0.0
    return ohms_lower + 1 / (1 / ohms_upper + conducting)


# PREDICTIONS
def sweep(params, frequencies, code):
    """S21, S11 and noise figure (dB) over frequency at one code, and the S-parameters as a network."""
    rows = [response(params, frequency, code) for frequency in frequencies]
    s = np.array([row["s"] for row in rows])
    network = skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(frequencies), unit="hz"), s=s, z0=RS)
    return {
        "network": network,
        "s21_db": network.s_db[:, 1, 0],
        "s11_db": network.s_db[:, 0, 0],
        "nf_db": 10 * np.log10([row["noise_factor"] for row in rows]),
    }


def rho_by_code(params, frequency=TEST_FREQUENCY):
    return {code: response(params, frequency, code)["rho"] for code in trim.CODES}


def pick(params):
    """The code whose |rho| at 4 GHz is nearest 1, by the benches' own pick."""
    return trim.pick_balance(rho_by_code(params))


def noise_figure_db(params, frequency, code):
    return 10 * math.log10(response(params, frequency, code)["noise_factor"])
