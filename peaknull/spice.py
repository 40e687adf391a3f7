import math
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Any of these in the log fails the run. The first four are the usual ngspice
# failure lines. The rest come from control blocks, where ngspice keeps going
# and exits 0 after a failed wrdata, print or meas.
FAILURE_MARKS = (
    "Error",
    "error:",
    "Timestep too small",
    "simulation(s) aborted",
    "ERROR",
    "No such file or directory",
    "is not available or has zero length",
    "failed!",
)


@dataclass
class Environment:
    """What signoff hands a command bench: its run folder, the corner's header and the netlists."""
    folder: Path
    header: str
    netlist: str
    temp: float
    corner: str


def environment(tool):
    """The sign-off environment of a command bench; exits with ``tool``'s name when it is incomplete."""
    try:
        return Environment(folder=Path(os.environ["SIGNOFF_DIR"]), header=os.environ["SIGNOFF_HEADER"],
                           netlist=os.environ["SIGNOFF_NETLIST"], temp=float(os.environ["SIGNOFF_TEMP"]),
                           corner=os.environ.get("SIGNOFF_CORNER", ""))
    except (KeyError, ValueError) as problem:
        raise SystemExit(f"{tool}: sign-off environment incomplete: {problem}") from None


def read_wrdata(path, names):
    """Read a file written by ngspice ``wrdata FILE v1 v2 ...``.

    The file must be written with both of these set before ``wrdata``:

        set wr_singlescale
        set wr_vecnames

    so that it has one header line (the scale name, then one name per column)
    and a single scale column first. A complex vector (.ac, .sp) takes two
    columns under the same name, real part first. A real vector (.tran,
    .noise, or a real expression such as mag()) takes one.

    ``names`` lists the vectors in the order they were given to ``wrdata``,
    without the scale. Names are matched to the header without regard to case.

    Returns a dict with one numpy array per name (complex for a complex
    vector, float otherwise) and the scale (float) under its own header name,
    for example ``frequency`` or ``time``.

    Raises ValueError on a missing or empty file, a missing header, a header
    that does not fit ``names``, a short or ragged row, or a value that is not
    a finite number.
    """
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if any(not isinstance(name, str) or not name or name != name.strip()
           or len(name.split()) != 1 for name in names):
        raise ValueError(f"vector names must be single words: {names!r}")
    keys = [name.lower() for name in names]
    if len(set(keys)) != len(keys):
        raise ValueError(f"vector names repeat: {names!r}")

    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise ValueError(f"{path}: cannot read ({problem})") from problem

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")

    # HEADER
    header = lines[0].split()
    if not header or _is_number(header[0]):
        raise ValueError(f"{path}: no header line, set wr_vecnames and "
                         "wr_singlescale before wrdata")
    scale = header[0]
    columns = [word.lower() for word in header[1:]]
    if scale.lower() in columns:
        raise ValueError(f"{path}: scale column '{scale}' repeats, set "
                         "wr_singlescale before wrdata")
    if scale.lower() in keys:
        raise ValueError(f"{path}: '{scale}' is the scale, do not list it")

    layout = []  # (name, first column, complex)
    position = 1
    for name, key in zip(names, keys):
        if position > len(columns) or columns[position - 1] != key:
            found = header[position] if position <= len(columns) else "end of header"
            raise ValueError(f"{path}: expected column '{name}', found '{found}'")
        is_complex = position < len(columns) and columns[position] == key
        layout.append((name, position, is_complex))
        position += 2 if is_complex else 1
    if position != len(header):
        raise ValueError(f"{path}: header has columns beyond {names!r}: "
                         f"{header[position:]!r}")

    # DATA ROWS
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise ValueError(f"{path}:{number}: {len(words)} values, header "
                             f"has {len(header)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError as problem:
            raise ValueError(f"{path}:{number}: not a number ({problem})") from problem
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: header but no data")

    table = np.array(rows, dtype=float)
    result = {scale: table[:, 0].copy()}
    for name, column, is_complex in layout:
        if is_complex:
            result[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            result[name] = table[:, column].copy()
    return result


def run(deck_path, folder, minutes):
    """Run ``ngspice -b deck`` in ``folder`` and return the log text.

    stdout and stderr are merged into the log, which is kept beside the deck in
    ``folder`` as DECK.log, also when the run fails. Raises RuntimeError when
    ngspice is missing, exits non-zero, runs longer than ``minutes``, or
    prints a line with any of FAILURE_MARKS.
    """
    deck = Path(deck_path).resolve()
    folder = Path(folder)
    if not deck.is_file():
        raise RuntimeError(f"deck not found: {deck}")
    if not folder.is_dir():
        raise RuntimeError(f"run folder not found: {folder}")
    if not (isinstance(minutes, (int, float)) and math.isfinite(minutes) and minutes > 0):
        raise RuntimeError(f"time limit must be a positive number of minutes: {minutes!r}")

    try:
        completed = subprocess.run(
            ["ngspice", "-b", str(deck)],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            timeout=minutes * 60.0,
            text=True,
            errors="replace",
        )
    except FileNotFoundError as problem:
        raise RuntimeError("ngspice not found on PATH") from problem
    except subprocess.TimeoutExpired as problem:
        partial = problem.output or ""
        (folder / f"{deck.stem}.log").write_text(partial if isinstance(partial, str)
                                                 else partial.decode(errors="replace"))
        raise RuntimeError(f"{deck.name}: ngspice stopped after {minutes} min") from problem

    log = completed.stdout
    (folder / f"{deck.stem}.log").write_text(log)
    if completed.returncode != 0:
        raise RuntimeError(f"{deck.name}: ngspice exit code {completed.returncode}\n"
                           + _tail(log))
    flagged = [line for line in log.splitlines()
               if any(mark in line for mark in FAILURE_MARKS)]
    if flagged:
        raise RuntimeError(f"{deck.name}: ngspice log reports failure\n"
                           + "\n".join(flagged[:10]))
    return log


def log_counts(log):
    """Lines of an ngspice log that mention gmin stepping and warnings, as two counts."""
    lines = log.splitlines()
    return {
        "log_gmin_lines": sum("gmin" in line.lower() for line in lines),
        "log_warning_lines": sum("warning" in line.lower() for line in lines),
    }


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _tail(log, count=20):
    return "\n".join(log.splitlines()[-count:])
