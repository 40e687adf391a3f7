"""Types out the README's table of results from a sign-off report."""

import json
import re
import sys
from pathlib import Path

# The corner may carry a row's conditions ("ff_hot temp=85.0 vdd=1.08") or a sample ("tt sample 26").
PATTERN = re.compile(r"^(?P<value>-?[0-9.e+-]+) ?(?P<unit>[A-Za-z]*) \((?P<limit>[^)]*)\) at (?P<corner>[^;]+?)(;|$)")


def figure(match):
    return f"{float(match['value']):.4g} {match['unit']}".strip()


def rows(report):
    spec = report["checks"]["spec"]
    for item in spec["items"]:
        match = PATTERN.match(item["text"])
        if match:
            yield item["name"], figure(match), match["limit"], match["corner"], item["status"]
        else:
            yield item["name"], "not measured", "", "", item["status"]
    for note in spec.get("notes", []):
        stretch = re.match(r"stretch row (\w+), (met|missed) on the \w+: (.*)", note)
        if stretch and (match := PATTERN.match(stretch[3])):
            yield f"{stretch[1]} (stretch)", figure(match), match["limit"], match["corner"], "pass" if stretch[2] == "met" else "fail"


def source(report):
    """What the benches simulated of the core, "schematic" or "extracted"."""
    # The buffer and bias cells stay schematic; the column names what the core was.
    schematic = set()
    for note in report["checks"]["spec"].get("notes", []):
        if match := re.match(r"([\w, ]+): simulated from the SPICE netlist", note):
            schematic.update(cell.strip() for cell in match[1].split(","))
    return "schematic" if "lna_core" in schematic else "extracted"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python3 -m peaknull.results build/signoff/peak_null/report.json")
    try:
        report = json.loads(Path(argv[0]).read_text())
        found = list(rows(report))
    except (OSError, ValueError, KeyError) as problem:
        sys.exit(f"results: {problem}")
    core = source(report)
    print("| row | worst figure | limit | at | source | verdict |")
    print("|---|---|---|---|---|---|")
    for name, value, limit, corner, status in found:
        shown = core if limit else ""
        print(f"| {name} | {value} | {limit} | {corner} | {shown} | {'met' if status == 'pass' else 'unmet'} |")


if __name__ == "__main__":
    main()
