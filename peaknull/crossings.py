"""Types out doc/crossings.md from the values.csv of a crossings run and the rows' limits."""

import argparse
import csv
import math
import tomllib
from pathlib import Path

CONFIGS = ("signoff/peak_null.limits.toml", "signoff/peak_null.toml")
CROSSINGS = "benches/crossings/crossings.toml"

HEAD = """# Crossings

The crossings are corners that the specification's ranges allow beyond its five: passives opposite to
the MOS corner, hot and cold, and fast and hot at the low supply. Each bench ran once at each crossing
on the extracted core, without mismatch, from

    {command}

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
{corners}

Each cell gives the row's figure; a figure that misses its limit is marked "missed". The hg and lp
benches search all eight codes in the run, pick the code with |rho| nearest 1, and take k and delta
over every code; the block benches hold their rows at codes 0 and 7 in both modes where they say so.
"""


def _toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise ValueError(f"{path}: {problem}") from problem


def corners(root):
    """The crossing corners, in order, as dicts of the crossings configuration."""
    found = _toml(Path(root) / CROSSINGS).get("corner", [])
    if not found:
        raise ValueError(f"{CROSSINGS}: no corners")
    return found


def limits(root):
    """{row: (min, max, unit, stretch)} from the limits file and the project's configuration."""
    found = {}
    for name in CONFIGS:
        for spec in _toml(Path(root) / name).get("spec", []):
            found[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""),
                                   bool(spec.get("stretch", False)))
    if not found:
        raise ValueError("no rows found in the configurations")
    return found


def values(path):
    """{(row, corner): value} from a values.csv written by signoff sim."""
    table = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise ValueError(f"{path}: no row, where and value columns")
            for line in reader:
                value = float(line["value"])
                if not math.isfinite(value):
                    raise ValueError(f"{path}: {line['row']} at {line['where']} is not finite")
                table[(line["row"], line["where"])] = value
    except OSError as problem:
        raise ValueError(f"{path}: {problem}") from problem
    if not table:
        raise ValueError(f"{path}: no values")
    return table


def missed(value, bounds):
    low, high = bounds[0], bounds[1]
    return (low is not None and value < low) or (high is not None and value > high)


def document(found, bounds, crossings, command):
    names = [corner["name"] for corner in crossings]
    table = "\n".join(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | "
                      f"{corner.get('res', 'typical')} |" for corner in crossings)
    unknown = {row for row, _ in found} - set(bounds)
    if unknown:
        raise ValueError(f"rows without a limit in the configurations: {sorted(unknown)}")
    # A row with its own supply and temperature (an at key) is found under 'NAME temp=.. vdd=..' only
    rows = [row for row in bounds if any((row, corner) in found for corner in names)]
    lines = [HEAD.format(command=command, corners=table),
             "| row | limit | " + " | ".join(names) + " |",
             "|---|---|" + "---|" * len(names)]
    for row in rows:
        low, high, unit, stretch = bounds[row]
        limit = " and ".join(part for part in (f"at least {low}" if low is not None else "",
                                               f"at most {high}" if high is not None else "") if part)
        cells = []
        for corner in names:
            if (row, corner) not in found:
                cells.append("not run")
                continue
            value = found[(row, corner)]
            cells.append(f"{value:.4g} {unit}".strip() + (" missed" if missed(value, bounds[row]) else ""))
        name = f"{row} (stretch)" if stretch else row
        lines.append(f"| {name} | {f'{limit} {unit}'.strip()} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of the crossings run")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--out", default="doc/crossings.md")
    arguments = parser.parse_args(argv)
    try:
        text = document(values(arguments.values), limits("."), corners("."), arguments.command)
    except (ValueError, KeyError) as problem:
        raise SystemExit(f"crossings: {problem}")
    Path(arguments.out).write_text(text)


if __name__ == "__main__":
    main()
