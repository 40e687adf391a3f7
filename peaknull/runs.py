"""Reads the hg, lp and tran folders of a finished sign-off run."""

import json
import math
import re
from pathlib import Path

from . import spbench

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
MODES = ("hg", "lp")
LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def folder(run, bench, corner):
    """The run folder of one bench at one corner, which must exist."""
    path = Path(run) / "spec" / bench / corner
    if not path.is_dir():
        raise ValueError(f"{path}: no run folder for {bench} at {corner}")
    return path


def log_values(path):
    """Every `name = value` line of a log, as name to a list of value words.

    Other lines, and names that nobody asks for, are passed over.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise ValueError(f"{path}: cannot read ({problem})") from problem
    found = {}
    for line in text.splitlines():
        if match := LINE.match(line.strip()):
            found.setdefault(match[1], []).append(match[2])
    return found


def number(values, name, path):
    """The one finite value of `name` in log_values(path)."""
    given = values.get(name, [])
    if len(given) != 1:
        raise ValueError(f"{path}: expected one line '{name} = ...', found {len(given)}")
    try:
        value = float(given[0])
    except ValueError as problem:
        raise ValueError(f"{path}: '{name} = {given[0]}' is not a number") from problem
    if not math.isfinite(value):
        raise ValueError(f"{path}: '{name} = {given[0]}' is not finite")
    return value


def reported_code(values, path):
    """The code that the bench reports at, from its `code = N` line."""
    value = number(values, "code", path)
    if value not in spbench.CODES:
        raise ValueError(f"{path}: code {value:g} is not one of 0 to {spbench.CODES[-1]}")
    return int(value)


def report(run):
    """The run's report.json as a dict."""
    if not Path(run).is_dir():
        raise ValueError(f"{run}: no sign-off run folder")
    path = Path(run) / "report.json"
    try:
        found = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as problem:
        raise ValueError(f"{path}: cannot read ({problem})") from problem
    try:
        items = found["checks"]["spec"]["items"]
    except (KeyError, TypeError) as problem:
        raise ValueError(f"{path}: no spec check in the report ({problem!r})") from problem
    if not isinstance(items, list):
        raise ValueError(f"{path}: the spec check has no list of items")
    return found
