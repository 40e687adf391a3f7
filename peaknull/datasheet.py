"""Types out the datasheet's tables from a sign-off run: spec rows, noise figure around trim, supply power."""

import argparse
import sys
from pathlib import Path

from . import results, runs, trim

NAMES = {"hg": "HG", "lp": "LP"}


def spec_table(report):
    lines = ["| row | limit | worst figure | corner | source | verdict |", "|---|---|---|---|---|---|"]
    try:
        core = results.source(report)
        found = list(results.rows(report))
    except (KeyError, TypeError, ValueError) as problem:
        raise ValueError(f"report: a spec row cannot be read ({problem!r})") from problem
    if not found:
        raise ValueError("report: no spec rows")
    for name, value, limit, corner, status in found:
        # The model bench's rows judge the model against the transistors of the same run
        shown = (f"model, {core}" if name.startswith("model_") else core) if limit else ""
        lines.append(f"| {name} | {limit} | {value} | {corner} | {shown} | {'met' if status == 'pass' else 'unmet'} |")
    return lines


def noise_row(path):
    """Reported code and the three noise figures of one hg or lp command.log."""
    values = runs.log_values(path)
    return {
        "code": runs.reported_code(values, path),
        "search": int(runs.number(values, "search_code", path)),
        "untrimmed": runs.number(values, "nf_untrimmed_max_db", path),
        "trimmed": runs.number(values, "nf_max_db", path),
        "at_test": runs.number(values, "nf_4g_db", path),
    }


def noise_table(run):
    lines = [f"| mode | corner | model's code | search's code | worst NF before trim (code {trim.UNTRIMMED_CODE}) "
             "| worst NF after trim | NF after trim at 4 GHz |",
             "|---|---|---|---|---|---|---|"]
    for mode in runs.MODES:
        for corner in runs.CORNERS:
            row = noise_row(runs.folder(run, mode, corner) / "command.log")
            lines.append(f"| {NAMES[mode]} | {corner} | {row['code']} | {row['search']} | {row['untrimmed']:.3f} dB "
                         f"| {row['trimmed']:.3f} dB | {row['at_test']:.3f} dB |")
    return lines


def power_table(run):
    path = runs.folder(run, "tran", "tt") / "run.log"
    values = runs.log_values(path)
    lines = ["| mode | supply power at tt |", "|---|---|"]
    for mode in runs.MODES:
        lines.append(f"| {NAMES[mode]} | {runs.number(values, f'power_{mode}_mw', path):.3f} mW |")
    return lines


def model_table(run):
    """The model against the transistors at the model's code, from the model bench at each corner."""
    lines = ["| mode | corner | code | NF at 4 GHz, model / transistors | S21 at 2, 4, 6 GHz, model "
             "| S21 at 2, 4, 6 GHz, transistors |", "|---|---|---|---|---|---|"]
    for mode in runs.MODES:
        for corner in runs.CORNERS:
            path = runs.folder(run, "model", corner) / "command.log"
            values = runs.log_values(path)

            def get(name):
                return runs.number(values, f"{name}_{mode}", path)

            s21 = {side: ", ".join(f"{get(f's21_{frequency}g_{side}_db'):.2f}" for frequency in (2, 4, 6))
                   for side in ("model", "transistors")}
            lines.append(f"| {NAMES[mode]} | {corner} | {int(get('model_code'))} | "
                         f"{get('nf_4g_model_db'):.3f} / {get('nf_4g_transistors_db'):.3f} dB | "
                         f"{s21['model']} dB | {s21['transistors']} dB |")
    return lines


def parts(run):
    return {
        "spec": spec_table(runs.report(run)),
        "noise": noise_table(run),
        "model": model_table(run),
        "power": power_table(run),
    }


def tables(run):
    """The tables as markdown text, each under a heading."""
    headings = {"spec": "Specification rows", "noise": "Noise figure before and after trim",
                "model": "Model against transistors", "power": "Supply power"}
    return "\n\n".join(f"### {headings[name]}\n\n" + "\n".join(lines)
                       for name, lines in parts(run).items()) + "\n"


def fill(path, run):
    """Rewrites each block between <!-- begin NAME --> and <!-- end NAME --> of a document."""
    text = Path(path).read_text()
    for name, lines in parts(run).items():
        begin, end = f"<!-- begin {name} -->", f"<!-- end {name} -->"
        if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
            raise ValueError(f"{path}: needs one '{begin}' before one '{end}'")
        head, rest = text.split(begin)
        text = head + begin + "\n" + "\n".join(lines) + "\n" + end + rest.split(end, 1)[1]
    Path(path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, nargs="?", default=Path("build/signoff/peak_null"),
                        help="folder of a finished sign-off run")
    parser.add_argument("--fill", type=Path, help="a document whose marked blocks take the tables")
    arguments = parser.parse_args(argv)
    try:
        if arguments.fill:
            fill(arguments.fill, arguments.run)
            return
        text = tables(arguments.run)
    except (OSError, ValueError) as problem:
        sys.exit(f"datasheet: {problem}")
    print(text, end="")


if __name__ == "__main__":
    main()
