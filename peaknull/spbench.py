"""S-parameter and noise bench of the whole amplifier, one mode, all eight codes."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import model, netlist, probes, rf, spice, trim

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "top" / "peak_null.spice"
BAND = (2e9, 6e9)
STABILITY = (0.1e9, 20e9)
STABILITY_STOP = 2.12e10  # the 40-a-decade grid from 0.1 GHz steps over 20 GHz to 21.1 GHz
PAD = "100f"                # each port's pad capacitance, the datasheet's largest; S21 is also run with none
TEST_FREQUENCY = 4e9
NODES = ("v(xdut.xcore.d1)", "v(xdut.xcore.d2)", "v(xdut.sum)")
SPARAMS = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")
CODES = range(8)
END_CODES = (0, 7)


def deck(mode, header, netlist, temp, probes=None):
    """The bench deck: the circuit, and a control block over all codes.

    ``probes(code)`` gives control lines run at each code's operating point, for the model.
    """
    lines = [
        *circuit(mode, header, netlist, temp),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
    ]
    for code in CODES:
        bits = [(code >> bit) & 1 for bit in range(3)]
        nodes = " ".join(NODES)
        lines += [
            f"alterparam b0={bits[0]}", f"alterparam b1={bits[1]}", f"alterparam b2={bits[2]}",
            "alterparam zport=50", "alterparam rseries=1m", "alterparam ain=1", "alterparam atest=0",
            "reset",
            *(probes(code) if probes else []),
            f"sp dec 40 {STABILITY[0]:g} {STABILITY_STOP:g}",
            f"wrdata stability_{code}.txt {' '.join(SPARAMS)}",
            f"sp lin 81 {BAND[0]:g} {BAND[1]:g}",
            f"wrdata band_{code}.txt {' '.join(SPARAMS)}",
            f"ac lin 1 {TEST_FREQUENCY:g} {TEST_FREQUENCY:g}",
            f"wrdata signal_{code}.txt {nodes}",
            "alterparam cpad=0",
            "reset",
            f"sp lin 81 {BAND[0]:g} {BAND[1]:g}",
            f"wrdata band_nopad_{code}.txt {' '.join(SPARAMS)}",
            f"alterparam cpad={PAD}", "alterparam ain=0", "alterparam atest=1",
            "reset",
            f"ac lin 1 {TEST_FREQUENCY:g} {TEST_FREQUENCY:g}",
            f"wrdata test_{code}.txt {nodes}",
            "alterparam zport=1m", "alterparam rseries=50", "alterparam ain=1", "alterparam atest=0",
            "reset",
            f"noise v(rfout) vin lin 81 {BAND[0]:g} {BAND[1]:g}",
            "setplot previous",
            f"wrdata noise_{code}.txt inoise_spectrum",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def probed_run(mode, place, header, netlist_path, temp, blocks, minutes, also=None):
    """Runs the deck with the model's probes (and ``also(code)``'s lines) in ``place``; returns the log
    and the model's parameters from that same run."""
    (place / probes.FILE).unlink(missing_ok=True)
    path = place / f"{mode}.sp"
    path.write_text(deck(mode, header, netlist_path, temp,
                         probes=lambda code: probes.control_lines(blocks, code) + (also(code) if also else [])))
    log = spice.run(path, place, minutes)
    return log, probes.parameters(blocks, probes.read(place / probes.FILE), temp)


def circuit(mode, header, netlist, temp):
    """Title, includes and the part between 50-ohm ports, as lines; the code is set by b0 b1 b2.

    One netlist serves both .sp and .noise. For .sp the ports carry 50 ohm and the
    series resistors are 1 mohm; for .noise the ports are 1 mohm and the series
    resistors 50 ohm, the source held at 290 K by dtemp and the load noiseless.
    """
    mode_level = 1 if mode == "hg" else 0
    return [
        f"* peak-null {mode} bench",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{TOP}"',
        f".param zport=50 rseries=1m ain=1 atest=0 b0=0 b1=0 b2=1 cpad={PAD}",
        "",
        "* SUPPLY, REFERENCE, PINS",
        "vdd vdd 0 {vdd}",
        "iref vdd iref 50u",
        f"vmode nmode 0 {{{mode_level}*vdd}}",
        "rmode nmode mode 1k",
        "vc0 nc0 0 {b0*vdd}",
        "rc0 nc0 code0 1k",
        "vc1 nc1 0 {b1*vdd}",
        "rc1 nc1 code1 1k",
        "vc2 nc2 0 {b2*vdd}",
        "rc2 nc2 code2 1k",
        "",
        "* PART",
        "xdut rfin rfout vdd 0 iref mode code0 code1 code2 peak_null",
        "cpadin rfin 0 {cpad}",
        "cpadout rfout 0 {cpad}",
        "",
        *ports(temp),
        "",
        "* TEST CURRENT ACROSS M1",
        "itest xdut.xcore.d1 rfin dc 0 ac {atest}",
    ]


def ports(temp):
    """Source and load between RFIN, RFOUT and the two 50-ohm ports, for a circuit at temp (C)."""
    return [
        "* PORTS",
        "vin src 0 dc 0 ac {ain} portnum 1 z0 {zport}",
        f"rsource src rfin {{rseries}} dtemp={16.85 - temp:.4f}",
        "rload rfout load {rseries} noisy=0",
        "vout load 0 dc 0 ac 0 portnum 2 z0 {zport}",
    ]


def sparameters(table):
    s = np.empty((len(table["frequency"]), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = (table[name] for name in SPARAMS)
    return s


def code_figures(folder, code):
    """Band, stability, noise and cancellation figures of one code."""
    band = spice.read_wrdata(folder / f"band_{code}.txt", SPARAMS)
    bare = spice.read_wrdata(folder / f"band_nopad_{code}.txt", SPARAMS)
    stability = spice.read_wrdata(folder / f"stability_{code}.txt", SPARAMS)
    signal = spice.read_wrdata(folder / f"signal_{code}.txt", NODES)
    test = spice.read_wrdata(folder / f"test_{code}.txt", NODES)
    noise = spice.read_wrdata(folder / f"noise_{code}.txt", ["inoise_spectrum"])

    k, delta = rf.rollett(sparameters(stability))
    nf = rf.noise_figure_db(noise["inoise_spectrum"])
    ratio = trim.rho(*(test[node][0] for node in NODES), *(signal[node][0] for node in NODES))
    return {
        "s21_min_db": rf.worst(band["frequency"], rf.db20(band["s_2_1"]), *BAND, "min")[0],
        "s21_nopad_min_db": rf.worst(bare["frequency"], rf.db20(bare["s_2_1"]), *BAND, "min")[0],
        "s11_max_db": rf.worst(band["frequency"], rf.db20(band["s_1_1"]), *BAND, "max")[0],
        "nf_max_db": rf.worst(noise["frequency"], nf, *BAND, "max")[0],
        "nf_4g_db": float(np.interp(TEST_FREQUENCY, noise["frequency"], nf)),
        "k_min": rf.worst(stability["frequency"], k, *STABILITY, "min")[0],
        "delta_max": rf.worst(stability["frequency"], delta, *STABILITY, "max")[0],
        "rho": ratio,
    }


def summary(per_code, picked=None):
    """The bench's figures at ``picked`` (the model's code), and k and delta over all codes.

    The transistor search, the code whose |rho| is nearest 1, is reported beside it as
    search_code, and stands in for the pick when none is given.
    """
    search = trim.pick_balance({code: figures["rho"] for code, figures in per_code.items()})
    picked = search if picked is None else picked
    if picked not in per_code:
        raise ValueError(f"picked code {picked!r} was not simulated")
    chosen = per_code[picked]
    ratio = chosen["rho"]
    return {
        "s21_min_db": chosen["s21_min_db"],
        "s21_nopad_min_db": chosen["s21_nopad_min_db"],
        "s21_pads_min_db": min(chosen["s21_min_db"], chosen["s21_nopad_min_db"]),
        "s11_max_db": chosen["s11_max_db"],
        "nf_max_db": chosen["nf_max_db"],
        "nf_untrimmed_max_db": per_code[trim.UNTRIMMED_CODE]["nf_max_db"],
        "nf_4g_db": chosen["nf_4g_db"],
        "code": picked,
        "search_code": search,
        "rho_mag": abs(ratio),
        "rho_deg": float(np.degrees(np.angle(ratio))),
        "residue": abs(1 - ratio),
        "balance": abs(abs(ratio) - 1),
        "k_min": min(figures["k_min"] for figures in per_code.values()),
        "delta_max": max(figures["delta_max"] for figures in per_code.values()),
        **{f"{name}_code{code}": per_code[code][name]
           for code in END_CODES for name in ("s21_min_db", "s11_max_db", "nf_max_db")},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("hg", "lp"))
    parser.add_argument("--minutes", type=float, default=20)
    arguments = parser.parse_args(argv)
    bench = spice.environment("spbench")
    folder, header, netlist_path, temp = bench.folder, bench.header, bench.netlist, bench.temp

    try:
        blocks = probes.find(netlist.read([netlist_path, TOP]))
        log, params = probed_run(arguments.mode, folder, header, netlist_path, temp, blocks, arguments.minutes)
        per_code = {code: code_figures(folder, code) for code in CODES}
        model_rho = model.rho_by_code(params)
        figures = summary(per_code, trim.pick_balance(model_rho))
        figures.update(spice.log_counts(log))
    except (RuntimeError, ValueError) as problem:
        sys.exit(f"spbench: {problem}")

    for code, ratio in model_rho.items():
        print(f"model_rho_mag_code{code} = {abs(ratio):.4f}")
    for code, each in per_code.items():
        print(f"rho_mag_code{code} = {abs(each['rho']):.4f}")
        print(f"rho_deg_code{code} = {np.degrees(np.angle(each['rho'])):.2f}")
    for name, value in figures.items():
        digits = 4 if name in ("k_min", "delta_max", "rho_mag", "residue", "balance") else 3
        print(f"{name} = {value}" if name.endswith("code") or name.startswith("log_") else f"{name} = {value:.{digits}f}")


if __name__ == "__main__":
    main()
