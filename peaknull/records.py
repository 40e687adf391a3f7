"""Long records from the model: S21, S11 and noise figure against frequency and code, both modes."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from . import model, netlist, probes, spbench, spice, trim

MODES = ("hg", "lp")
FREQUENCIES = np.linspace(2e9, 6e9, 81)


def probe_deck(mode, header, netlist_path, temp, blocks):
    """spbench's circuit with an operating point and the model's probes at every code, and nothing else."""
    lines = [*spbench.circuit(mode, header, netlist_path, temp), "", ".control"]
    for code in trim.CODES:
        bits = [(code >> bit) & 1 for bit in range(3)]
        lines += [f"alterparam b0={bits[0]}", f"alterparam b1={bits[1]}", f"alterparam b2={bits[2]}", "reset",
                  *probes.control_lines(blocks, code)]
    return "\n".join([*lines, ".endc", ".end", ""])


def model_parameters(mode, folder, header, netlist_path, temp, minutes=10):
    """The model's parameters for one mode, from a probe run of its own in ``folder``."""
    blocks = probes.find(netlist.read([netlist_path, spbench.TOP]))
    folder = Path(folder)
    folder.mkdir(exist_ok=True)
    (folder / probes.FILE).unlink(missing_ok=True)
    path = folder / f"probes_{mode}.sp"
    path.write_text(probe_deck(mode, header, netlist_path, temp, blocks))
    spice.run(path, folder, minutes)
    return probes.parameters(blocks, probes.read(folder / probes.FILE), temp)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    bench = spice.environment("records")
    folder, header, netlist_path, temp = bench.folder, bench.header, bench.netlist, bench.temp

    try:
        for mode in MODES:
            params = model_parameters(mode, folder / mode, header, netlist_path, temp)
            picked = model.pick(params)
            with open(folder / f"model_{mode}.csv", "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["code", "frequency_ghz", "s21_db", "s11_db", "nf_db"])
                for code in trim.CODES:
                    swept = model.sweep(params, FREQUENCIES, code)
                    for row in zip(FREQUENCIES, swept["s21_db"], swept["s11_db"], swept["nf_db"]):
                        writer.writerow([code, f"{row[0] / 1e9:.2f}", *(f"{value:.3f}" for value in row[1:])])
                    at_4g = model.noise_figure_db(params, model.TEST_FREQUENCY, code)
                    print(f"s21_min_db_code{code}_{mode} = {swept['s21_db'].min():.3f}")
                    print(f"nf_max_db_code{code}_{mode} = {swept['nf_db'].max():.3f}")
                    print(f"nf_4g_db_code{code}_{mode} = {at_4g:.3f}")
            print(f"model_code_{mode} = {picked}")
    except (RuntimeError, ValueError, OSError) as problem:
        sys.exit(f"records: {problem}")


if __name__ == "__main__":
    main()
